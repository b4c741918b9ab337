* Cacsam jitter bench: device noise of a stage, a buffer and the header at bias points of an edge
.include header.spice
.include cells.spice

* vddl and the line's mean current at the lock codes, and the element's levels there
.param coarse=22 fine=85 vddl=0.55 line_current=20u vtrkp_level=0 vtrkn_level={vdd*1023/1024}
.csparam vddl={vddl}
* The bench runs .noise at the bias of each kick before this deck's own runs, and sets
* kick_noises to their count.
.param kick_noises=0
.csparam kick_noises={kick_noises}

* one stage, every node that switches held by a source, and a sense on each
Vs_vddl s_vddl 0 dc {vddl}
Vs_inp s_inp 0 dc 0 ac 1
Vs_inn s_inn 0 dc 0
Vs_mp xs.mp 0 dc 0
Vs_mn xs.mn 0 dc 0
Vs_outp s_outp 0 dc 0
Vs_outn s_outn 0 dc 0
Hs_mp ns_mp 0 Vs_mp 1
Hs_mn ns_mn 0 Vs_mn 1
Hs_outp ns_outp 0 Vs_outp 1
Hs_outn ns_outn 0 Vs_outn 1
Vsc0 sc0 0 {vdd*(floor(coarse/1)-2*floor(coarse/2))}
Vsc1 sc1 0 {vdd*(floor(coarse/2)-2*floor(coarse/4))}
Vsc2 sc2 0 {vdd*(floor(coarse/4)-2*floor(coarse/8))}
Vsc3 sc3 0 {vdd*(floor(coarse/8)-2*floor(coarse/16))}
Vsc4 sc4 0 {vdd*(floor(coarse/16)-2*floor(coarse/32))}
Vsc5 sc5 0 {vdd*(floor(coarse/32)-2*floor(coarse/64))}
* tracking element at the lock point's levels
Vs_vtp s_vtp 0 dc {vtrkp_level}
Vs_vtn s_vtn 0 dc {vtrkn_level}
Xs s_inp s_inn s_outp s_outn sc0 sc1 sc2 sc3 sc4 sc5 s_vtp s_vtn s_vddl 0 cacsam_stage

* one buffer, held alike
Vb_vdd b_vdd 0 {vdd}
Vb_en xb.en 0 {vdd}
Vb_inp b_inp 0 dc 0 ac 1
Vb_inn b_inn 0 dc 0
Vb_xa xb.xa 0 dc 0
Vb_xb xb.xb 0 dc 0
Vb_tap b_tap 0 dc 0
Vb_gb xb.gb 0 dc 0
Vb_gs xb.gs 0 dc 0
Vb_out b_out 0 dc 0
Hb_xa nb_xa 0 Vb_xa 1
Hb_xb nb_xb 0 Vb_xb 1
Hb_tap nb_tap 0 Vb_tap 1
Hb_gb nb_gb 0 Vb_gb 1
Hb_out nb_out 0 Vb_out 1
Xb b_inp b_inn b_vdd b_tap b_out b_vdd 0 cacsam_outbuf

* header at the fine code, loaded by the line's mean current
Vh_vdd h_vdd 0 dc {vdd} ac 1
Vh_m1 hm1 0 {floor(fine/16) >= 1 ? vdd : 0}
Vh_m2 hm2 0 {floor(fine/16) >= 2 ? vdd : 0}
Vh_m3 hm3 0 {floor(fine/16) >= 3 ? vdd : 0}
Vh_m4 hm4 0 {floor(fine/16) >= 4 ? vdd : 0}
Vh_m5 hm5 0 {floor(fine/16) >= 5 ? vdd : 0}
Vh_m6 hm6 0 {floor(fine/16) >= 6 ? vdd : 0}
Vh_m7 hm7 0 {floor(fine/16) >= 7 ? vdd : 0}
Vh_u1 hu1 0 {fine-16*floor(fine/16) >= 1 ? vdd : 0}
Vh_u2 hu2 0 {fine-16*floor(fine/16) >= 2 ? vdd : 0}
Vh_u3 hu3 0 {fine-16*floor(fine/16) >= 3 ? vdd : 0}
Vh_u4 hu4 0 {fine-16*floor(fine/16) >= 4 ? vdd : 0}
Vh_u5 hu5 0 {fine-16*floor(fine/16) >= 5 ? vdd : 0}
Vh_u6 hu6 0 {fine-16*floor(fine/16) >= 6 ? vdd : 0}
Vh_u7 hu7 0 {fine-16*floor(fine/16) >= 7 ? vdd : 0}
Vh_u8 hu8 0 {fine-16*floor(fine/16) >= 8 ? vdd : 0}
Vh_u9 hu9 0 {fine-16*floor(fine/16) >= 9 ? vdd : 0}
Vh_u10 hu10 0 {fine-16*floor(fine/16) >= 10 ? vdd : 0}
Vh_u11 hu11 0 {fine-16*floor(fine/16) >= 11 ? vdd : 0}
Vh_u12 hu12 0 {fine-16*floor(fine/16) >= 12 ? vdd : 0}
Vh_u13 hu13 0 {fine-16*floor(fine/16) >= 13 ? vdd : 0}
Vh_u14 hu14 0 {fine-16*floor(fine/16) >= 14 ? vdd : 0}
Vh_u15 hu15 0 {fine-16*floor(fine/16) >= 15 ? vdd : 0}
Ih h_vddl 0 dc {line_current}
Xh hm1 hm2 hm3 hm4 hm5 hm6 hm7 hu1 hu2 hu3 hu4 hu5 hu6 hu7 hu8 hu9 hu10 hu11 hu12 hu13 hu14 hu15 h_vddl h_vdd 0 cacsam_header

* a bare stage device for the gamma check, and a copy at twice its length
Vg_g g_g 0 dc {vddl} ac 1
Vg_d g_d 0 dc {vddl/2}
Hg_d ng_d 0 Vg_d 1
Ng g_d g_g 0 0 nmos_slvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Vg2_d g2_d 0 dc {vddl/2}
Hg2_d ng2_d 0 Vg2_d 1
Ng2 g2_d g_g 0 0 nmos_slvt l=40n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}

* KLU breaks .noise, so this deck keeps the default sparse solver

.control
* Each noise run leaves its spectrum in one plot and its integral in the next, after the
* kick runs' own plots.
let next_plot = 2*kick_noises + 1
set vddl_plot = "noise{$&next_plot}"
let next_plot = next_plot + 2
set gamma_plot = "noise{$&next_plot}"
let next_plot = next_plot + 2
set gamma2_plot = "noise{$&next_plot}"
let gm_low = vddl - 0.005
let gm_high = vddl + 0.005
set gm_sweep = "$&gm_low $&gm_high"

noise v(h_vddl) vh_vdd dec 3 10000 1e+10
setplot $vddl_plot
wrdata jitter_vddl.txt onoise_spectrum
noise v(ng_d) vg_g dec 3 10000 1e+10
setplot $gamma_plot
wrdata jitter_gamma.txt onoise_spectrum
noise v(ng2_d) vg_g dec 3 10000 1e+10
setplot $gamma2_plot
wrdata jitter_gamma2.txt onoise_spectrum
dc vg_g $gm_sweep 0.005
wrdata jitter_gm.txt i(vg_d) i(vg2_d)
rusage time
echo cacsam_run_complete
.endc
.end
