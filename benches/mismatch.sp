* Cacsam mismatch bench: the whole analog IP at one code, its input period servoed to the detector's flip
.include header.spice
.include cells.spice
.include "../blocks/cacsam_line.sp"
.include "../blocks/cacsam_analog.sp"

.param coarse=22 fine=85 vddl_start={vdd} stop=5800p max_step=2p
.param offsets=0
* tracking DAC code, and the element's start, held until hold_until (see below)
.param dac=0 vtrkp_start={dac*vdd/1024} vtrkn_start={(1023-dac)*vdd/1024} hold_until=0

Vdd vdd 0 {vdd}
Vline vline 0 {vdd}
Vss vss 0 0
Voe oe 0 {vdd}
Vrst rst_n_in 0 {vdd}
* codes: coarse bits, then the header's segment and unit lines (1 turns a segment off)
Vc0 c0 0 {vdd*(floor(coarse/1)-2*floor(coarse/2))}
Vc1 c1 0 {vdd*(floor(coarse/2)-2*floor(coarse/4))}
Vc2 c2 0 {vdd*(floor(coarse/4)-2*floor(coarse/8))}
Vc3 c3 0 {vdd*(floor(coarse/8)-2*floor(coarse/16))}
Vc4 c4 0 {vdd*(floor(coarse/16)-2*floor(coarse/32))}
Vc5 c5 0 {vdd*(floor(coarse/32)-2*floor(coarse/64))}
Vm1 m1 0 {floor(fine/16) >= 1 ? vdd : 0}
Vm2 m2 0 {floor(fine/16) >= 2 ? vdd : 0}
Vm3 m3 0 {floor(fine/16) >= 3 ? vdd : 0}
Vm4 m4 0 {floor(fine/16) >= 4 ? vdd : 0}
Vm5 m5 0 {floor(fine/16) >= 5 ? vdd : 0}
Vm6 m6 0 {floor(fine/16) >= 6 ? vdd : 0}
Vm7 m7 0 {floor(fine/16) >= 7 ? vdd : 0}
Vu1 u1 0 {fine-16*floor(fine/16) >= 1 ? vdd : 0}
Vu2 u2 0 {fine-16*floor(fine/16) >= 2 ? vdd : 0}
Vu3 u3 0 {fine-16*floor(fine/16) >= 3 ? vdd : 0}
Vu4 u4 0 {fine-16*floor(fine/16) >= 4 ? vdd : 0}
Vu5 u5 0 {fine-16*floor(fine/16) >= 5 ? vdd : 0}
Vu6 u6 0 {fine-16*floor(fine/16) >= 6 ? vdd : 0}
Vu7 u7 0 {fine-16*floor(fine/16) >= 7 ? vdd : 0}
Vu8 u8 0 {fine-16*floor(fine/16) >= 8 ? vdd : 0}
Vu9 u9 0 {fine-16*floor(fine/16) >= 9 ? vdd : 0}
Vu10 u10 0 {fine-16*floor(fine/16) >= 10 ? vdd : 0}
Vu11 u11 0 {fine-16*floor(fine/16) >= 11 ? vdd : 0}
Vu12 u12 0 {fine-16*floor(fine/16) >= 12 ? vdd : 0}
Vu13 u13 0 {fine-16*floor(fine/16) >= 13 ? vdd : 0}
Vu14 u14 0 {fine-16*floor(fine/16) >= 14 ? vdd : 0}
Vu15 u15 0 {fine-16*floor(fine/16) >= 15 ? vdd : 0}

* input clock from the bench's servo, through the line bench's drivers
abridge_in [xana.xbbpd.late_g xana.xbbpd.early_g] [d_late d_early] to_servo
.model to_servo adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
* benches/mismatch.py compiles mismatch_servo.vvp in each run folder, and a run by hand needs its copy.
* Icarus can't step back when ngspice rejects a step just after a servo edge, so a run can print
* a time reversal of under a picosecond in the shim. Nothing reaches the servo that soon after
* its own edges, and the bench lets such a reversal through.
aservo [d_late d_early] [d_srcp d_srcn] null servo
.model servo d_cosim simulation="ivlng" sim_args=["mismatch_servo.vvp"] delay=1e-12
abridge_out [d_srcp d_srcn] [srcp srcn] from_servo
.model from_servo dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15e-12 t_fall=15e-12)

* input drivers: the devices of the kit's INVx2_ASAP7_75t_R without its extracted RC
.subckt line_driver a y vdd vss
Nn1 y a vss vss nmos_rvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Nn2 y a vss vss nmos_rvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Np1 y a vdd vdd pmos_rvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Np2 y a vdd vdd pmos_rvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Cw_y y vss {cw_local}
.ends line_driver
Xdp1 srcp dp vdd vss line_driver
Xdp2 dp inp vdd vss line_driver
Xdn1 srcn dn vdd vss line_driver
Xdn2 dn inn vdd vss line_driver
Cw_dp dp vss {cw_local}
Cw_dn dn vss {cw_local}
Cw_inp inp vss {cw_route}
Cw_inn inn vss {cw_route}

* Tracking DAC at the code dac. The bench holds its fast path closed, because the slow path's
* 43 ns at tt is far longer than a run of a few nanoseconds.
Vtrk0 trk0 0 {vdd*(floor(dac/1)-2*floor(dac/2))}
Vtrk1 trk1 0 {vdd*(floor(dac/2)-2*floor(dac/4))}
Vtrk2 trk2 0 {vdd*(floor(dac/4)-2*floor(dac/8))}
Vtrk3 trk3 0 {vdd*(floor(dac/8)-2*floor(dac/16))}
Vtrk4 trk4 0 {vdd*(floor(dac/16)-2*floor(dac/32))}
Vtrk5 trk5 0 {vdd*(floor(dac/32)-2*floor(dac/64))}
Vtrk6 trk6 0 {vdd*(floor(dac/64)-2*floor(dac/128))}
Vtrk7 trk7 0 {vdd*(floor(dac/128)-2*floor(dac/256))}
Vtrk8 trk8 0 {vdd*(floor(dac/256)-2*floor(dac/512))}
Vtrk9 trk9 0 {vdd*(floor(dac/512)-2*floor(dac/1024))}
Vtrk_fast trk_fast 0 {vdd}

* The bench sets offsets=1 and writes its own Xana, on a copy of the IP with a threshold offset
* (delvtrand) on every device. ngspice looks up the subcircuit of an instance even in a false
* .if branch, so that instance can't wait in an .else here.
.if (offsets == 0)
Xana inp inn c0 c1 c2 c3 c4 c5 m1 m2 m3 m4 m5 m6 m7 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk_fast
+ oe oe oe oe oe oe oe oe rst_n_in ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 early late
+ snap1 snap2 snap3 snap4 snap5 snap6 snap7 snap8 clk_logic por_n vdd 0 cacsam_analog
.endif
Cadc1 ph1 0 {10f*c_spread}
Cadc2 ph2 0 {10f*c_spread}
Cadc3 ph3 0 {10f*c_spread}
Cadc4 ph4 0 {10f*c_spread}
Cadc5 ph5 0 {10f*c_spread}
Cadc6 ph6 0 {10f*c_spread}
Cadc7 ph7 0 {10f*c_spread}
Cadc8 ph8 0 {10f*c_spread}


* vddl starts where the nominal run settled, and the power-on RC starts charged
.ic v(xana.xline.vddl)={vddl_start} v(xana.xbias.rc)={vdd}
* The element starts at the DAC's levels, held there through 100 ohm until hold_until, because
* the line's first edges from zero volts move the element's charge, which the DAC's fast path
* would take longer than the run to return
.ic v(xana.vtrkp)={vtrkp_start} v(xana.vtrkn)={vtrkn_start}
Bhold_p xana.vtrkp 0 I=(time < {hold_until} ? (v(xana.vtrkp)-{vtrkp_start})/100 : 0)
Bhold_n xana.vtrkn 0 I=(time < {hold_until} ? (v(xana.vtrkn)-{vtrkn_start})/100 : 0)
* abstol as in the buffer bench, where many buffers on one supply stalled the step at 1 pA
.options method=trap abstol=1e-10
.tran 1p {stop} 0 {max_step} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata run.txt v(xana.t0p) v(xana.t1p) v(xana.t2p) v(xana.t3p) v(xana.t4p) v(xana.t5p) v(xana.t6p) v(xana.t7p) v(xana.t8p) v(xana.out0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(xana.tap0) v(xana.tap8) v(xana.xbbpd.late_g) v(xana.xbbpd.early_g) v(xana.xline.vddl) v(xana.vtrkp) v(xana.vtrkn)
rusage time
echo cacsam_run_complete
.endc
.end
