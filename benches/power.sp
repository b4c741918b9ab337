* Cacsam power by block: the whole IP on transistors in lock, the logic in d_cosim, each block on a supply of its own
.include header.spice
.include cells.spice
.include "../blocks/cacsam_line.sp"
* cacsam_analog with its vdd port split into one a block: benches/power.py writes
* cacsam_analog_split.sp in its run folder, and a run by hand needs its copy
.include cacsam_analog_split.sp

* The input stays at period: the loop bench's period step, two pulse trains after step_edge
* rising edges, is held at zero here. The run ends a quarter period after the 16th rising edge.
.param period=500p period_step=0p step_edge=14 first_edge=100p stop=7725p
* The element's DAC code and start, which the bench sets as in the loop deck
.param dac=0 vtrkp_start={dac*vdd/1024} vtrkn_start={(1023-dac)*vdd/1024} hold_until=5n

* supplies: each block of the IP on its own, and the input drivers
Vdd_line vdd_line 0 {vdd}
Vdd_dac vdd_dac 0 {vdd}
Vdd_outbuf vdd_outbuf 0 {vdd}
Vdd_detector vdd_detector 0 {vdd}
Vdd_sampler vdd_sampler 0 {vdd}
Vdd_divider vdd_divider 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vdrv vdrv 0 {vdd}
Vrst rst_n_in 0 {vdd}

* input pair from the PLL through kit inverters, each phase as two pulse trains in series
Vin_p drive_p step_p pulse({vdd} 0 {first_edge} 15p 15p {period/2-15p} {period} {step_edge})
Vstep_p step_p 0 pulse(0 {-vdd} {first_edge+step_edge*period} 15p 15p {(period+period_step)/2-15p} {period+period_step})
Vin_n drive_n step_n pulse(0 {vdd} {first_edge} 15p 15p {period/2-15p} {period} {step_edge})
Vstep_n step_n 0 pulse(0 {vdd} {first_edge+step_edge*period} 15p 15p {(period+period_step)/2-15p} {period+period_step})
Xdrv_p 0 vdrv drive_p clk_inp INVx2_ASAP7_75t_R
Xdrv_n 0 vdrv drive_n clk_inn INVx2_ASAP7_75t_R
Cw_clk_inp clk_inp 0 {cw_clock}
Cw_clk_inn clk_inn 0 {cw_clock}

Xana clk_inp clk_inn c0 c1 c2 c3 c4 c5 m1 m2 m3 m4 m5 m6 m7 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk_fast
+ oe1 oe2 oe3 oe4 oe5 oe6 oe7 oe8 rst_n_in ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 early late
+ snap1 snap2 snap3 snap4 snap5 snap6 snap7 snap8 clk_logic por_n vdd_line vdd_dac vdd_outbuf vdd_detector vdd_sampler vdd_divider vdd_bias 0 cacsam_analog

* ADC sampling switches and code wires
Cadc1 ph1 0 {10f*c_spread}
Cadc2 ph2 0 {10f*c_spread}
Cadc3 ph3 0 {10f*c_spread}
Cadc4 ph4 0 {10f*c_spread}
Cadc5 ph5 0 {10f*c_spread}
Cadc6 ph6 0 {10f*c_spread}
Cadc7 ph7 0 {10f*c_spread}
Cadc8 ph8 0 {10f*c_spread}
Cw_c0 c0 0 {cw_route}
Cw_c1 c1 0 {cw_route}
Cw_c2 c2 0 {cw_route}
Cw_c3 c3 0 {cw_route}
Cw_c4 c4 0 {cw_route}
Cw_c5 c5 0 {cw_route}
Cw_m1 m1 0 {cw_route}
Cw_m2 m2 0 {cw_route}
Cw_m3 m3 0 {cw_route}
Cw_m4 m4 0 {cw_route}
Cw_m5 m5 0 {cw_route}
Cw_m6 m6 0 {cw_route}
Cw_m7 m7 0 {cw_route}
Cw_u1 u1 0 {cw_route}
Cw_u2 u2 0 {cw_route}
Cw_u3 u3 0 {cw_route}
Cw_u4 u4 0 {cw_route}
Cw_u5 u5 0 {cw_route}
Cw_u6 u6 0 {cw_route}
Cw_u7 u7 0 {cw_route}
Cw_u8 u8 0 {cw_route}
Cw_u9 u9 0 {cw_route}
Cw_u10 u10 0 {cw_route}
Cw_u11 u11 0 {cw_route}
Cw_u12 u12 0 {cw_route}
Cw_u13 u13 0 {cw_route}
Cw_u14 u14 0 {cw_route}
Cw_u15 u15 0 {cw_route}
Cw_oe1 oe1 0 {cw_route}
Cw_oe2 oe2 0 {cw_route}
Cw_oe3 oe3 0 {cw_route}
Cw_oe4 oe4 0 {cw_route}
Cw_oe5 oe5 0 {cw_route}
Cw_oe6 oe6 0 {cw_route}
Cw_oe7 oe7 0 {cw_route}
Cw_oe8 oe8 0 {cw_route}
Cw_trk9 trk9 0 {cw_route}
Cw_trk8 trk8 0 {cw_route}
Cw_trk7 trk7 0 {cw_route}
Cw_trk6 trk6 0 {cw_route}
Cw_trk5 trk5 0 {cw_route}
Cw_trk4 trk4 0 {cw_route}
Cw_trk3 trk3 0 {cw_route}
Cw_trk2 trk2 0 {cw_route}
Cw_trk1 trk1 0 {cw_route}
Cw_trk0 trk0 0 {cw_route}
Cw_trk_fast trk_fast 0 {cw_route}

* logic
* ngspice lowers the case of sim_args, so the image sits in the run folder: benches/power.py
* compiles cacsam_cosim.vvp there with the preset codes, and a run by hand needs its copy.
* Bridges switch at vdd/2 with no band, because an unknown level would reach Icarus as x
* and 1 to x counts as a rising edge there.
abridge_in [clk_logic por_n early late snap8 snap7 snap6 snap5 snap4 snap3 snap2 snap1] [d_clk_logic d_por_n d_early d_late d_snap8 d_snap7 d_snap6 d_snap5 d_snap4 d_snap3 d_snap2 d_snap1] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
alogic [d_clk_logic d_por_n d_early d_late d_snap8 d_snap7 d_snap6 d_snap5 d_snap4 d_snap3 d_snap2 d_snap1] [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_u15 d_u14 d_u13 d_u12 d_u11 d_u10 d_u9 d_u8 d_u7 d_u6 d_u5 d_u4 d_u3 d_u2 d_u1 d_oe8 d_oe7 d_oe6 d_oe5 d_oe4 d_oe3 d_oe2 d_oe1 d_trk9 d_trk8 d_trk7 d_trk6 d_trk5 d_trk4 d_trk3 d_trk2 d_trk1 d_trk0 d_trk_fast d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_locked] null logic
.model logic d_cosim simulation="ivlng" sim_args=["cacsam_cosim.vvp"] delay=1e-12
abridge_out [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_u15 d_u14 d_u13 d_u12 d_u11 d_u10 d_u9 d_u8 d_u7 d_u6 d_u5 d_u4 d_u3 d_u2 d_u1 d_oe8 d_oe7 d_oe6 d_oe5 d_oe4 d_oe3 d_oe2 d_oe1 d_trk9 d_trk8 d_trk7 d_trk6 d_trk5 d_trk4 d_trk3 d_trk2 d_trk1 d_trk0 d_trk_fast d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_locked] [c5 c4 c3 c2 c1 c0 m7 m6 m5 m4 m3 m2 m1 u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 oe8 oe7 oe6 oe5 oe4 oe3 oe2 oe1 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 trk_fast fine6 fine5 fine4 fine3 fine2 fine1 fine0 locked] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20e-12 t_fall=20e-12)

* The whole IP has no DC solution that gmin or source stepping can find (the detector's latches),
* so the run starts from zero volts. The power-on RC starts charged, as long after power-up.
.ic v(xana.xbias.rc)={vdd}
* The element starts at the DAC's own levels, held there through 100 ohm until the end of the
* start-up, as in the loop deck
.ic v(xana.vtrkp)={vtrkp_start} v(xana.vtrkn)={vtrkn_start}
Bhold_p xana.vtrkp 0 I=(time < {hold_until} ? (v(xana.vtrkp)-{vtrkp_start})/100 : 0)
Bhold_n xana.vtrkn 0 I=(time < {hold_until} ? (v(xana.vtrkn)-{vtrkn_start})/100 : 0)
.options method=trap
.tran 1p {stop} 0 1p uic
.save v(xana.tap0) v(xana.tap8) v(xana.out0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(clk_logic) v(early) v(late) v(xana.xline.vddl) v(xana.xbbpd.early_g) v(xana.xbbpd.late_g) v(m7) v(m6) v(m5) v(m4) v(m3) v(m2) v(m1) v(u15) v(u14) v(u13) v(u12) v(u11) v(u10) v(u9) v(u8) v(u7) v(u6) v(u5) v(u4) v(u3) v(u2) v(u1) i(vdd_line) i(vdd_dac) i(vdd_outbuf) i(vdd_detector) i(vdd_sampler) i(vdd_divider) i(vdd_bias) v(xana.xdac.hen)

.control
set wr_singlescale
set wr_vecnames
run
wrdata power.txt v(xana.tap0) v(xana.tap8) v(xana.out0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(clk_logic) v(early) v(late) v(xana.xline.vddl) v(xana.xbbpd.early_g) v(xana.xbbpd.late_g) v(m7) v(m6) v(m5) v(m4) v(m3) v(m2) v(m1) v(u15) v(u14) v(u13) v(u12) v(u11) v(u10) v(u9) v(u8) v(u7) v(u6) v(u5) v(u4) v(u3) v(u2) v(u1) i(vdd_line) i(vdd_dac) i(vdd_outbuf) i(vdd_detector) i(vdd_sampler) i(vdd_divider) i(vdd_bias) v(xana.xdac.hen)
echo cacsam_run_complete
.endc
.end
