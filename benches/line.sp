* Cacsam line bench: the line from its input drivers, a buffer and an ADC load on every tap
.include header.spice
.include cells.spice
.include "../blocks/cacsam_line.sp"

.param coarse=22 fine=64 dac=0 period=500p stop={10*period}

* Supply offset from the corner's vdd, for the whole run. The DAC's levels below start from it.
.param supply_shift=0

* supplies, input clock and codes, steady
* The bench sets bench_sources=1 and writes them with its own code schedule, periods and supply steps.
.param bench_sources=0
.if (bench_sources == 0)
Vline vline 0 {vdd+supply_shift}
Vbuf vdd 0 {vdd+supply_shift}
Vsrcp srcp 0 pulse(0 {vdd} {period/5} 15p 15p {period/2-15p} {period})
Vsrcn srcn 0 pulse({vdd} 0 {period/5} 15p 15p {period/2-15p} {period})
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
.endif
Vss vss 0 0

* input drivers: the devices of the kit's INVx2_ASAP7_75t_R (two 3-fin rvt fingers a side),
* without its extracted RC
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

Xl inp inn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+ c0 c1 c2 c3 c4 c5 m1 m2 m3 m4 m5 m6 m7 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ vtrkp vtrkn vline vss cacsam_line

* Tracking DAC at the code dac, on the line's supply as in the IP. The bench holds its fast
* path closed for the whole run, so the element sits at its level from the .ic below. With
* bench_dac=2 the bench writes the code and fast lines itself (a code step with the fast path
* open), and the element bench sets bench_dac=0 and drives vtrkp and vtrkn itself.
.param bench_dac=1
.if (bench_dac >= 1)
Xdac trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk_fast vtrkp vtrkn vline vss cacsam_track_dac
.endif
* The bench holds vtrkp and vtrkn at the code's level through 1 Ohm until trk_release, then
* lets the DAC alone drive them. Started from .ic alone, the first edges pulled vtrkn 137 mV
* below its level at DAC 0 (tt, fast path closed), and it took tens of nanoseconds to return.
.param trk_release=0
.if (bench_dac >= 1)
Btrkholdp vtrkp 0 I=(time < {trk_release} ? v(vtrkp)-{dac*(vdd+supply_shift)/1024} : 0)
Btrkholdn vtrkn 0 I=(time < {trk_release} ? v(vtrkn)-{(1023-dac)*(vdd+supply_shift)/1024} : 0)
.endif
.if (bench_dac == 1)
Vtrkfast trk_fast 0 {vdd}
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
.endif

* tap buffers and the ADC loads
Xob0 t0p t0n vdd tap0 out0 vdd vss cacsam_outbuf
Cadc0 out0 vss {10f*c_spread}
Ctap0 tap0 vss {cw_clock}
Xob1 t1p t1n vdd tap1 out1 vdd vss cacsam_outbuf
Cadc1 out1 vss {10f*c_spread}
Ctap1 tap1 vss {cw_clock}
Xob2 t2p t2n vdd tap2 out2 vdd vss cacsam_outbuf
Cadc2 out2 vss {10f*c_spread}
Ctap2 tap2 vss {cw_clock}
Xob3 t3p t3n vdd tap3 out3 vdd vss cacsam_outbuf
Cadc3 out3 vss {10f*c_spread}
Ctap3 tap3 vss {cw_clock}
Xob4 t4p t4n vdd tap4 out4 vdd vss cacsam_outbuf
Cadc4 out4 vss {10f*c_spread}
Ctap4 tap4 vss {cw_clock}
Xob5 t5p t5n vdd tap5 out5 vdd vss cacsam_outbuf
Cadc5 out5 vss {10f*c_spread}
Ctap5 tap5 vss {cw_clock}
Xob6 t6p t6n vdd tap6 out6 vdd vss cacsam_outbuf
Cadc6 out6 vss {10f*c_spread}
Ctap6 tap6 vss {cw_clock}
Xob7 t7p t7n vdd tap7 out7 vdd vss cacsam_outbuf
Cadc7 out7 vss {10f*c_spread}
Ctap7 tap7 vss {cw_clock}
Xob8 t8p t8n vdd tap8 out8 vdd vss cacsam_outbuf
Cadc8 out8 vss {10f*c_spread}
Ctap8 tap8 vss {cw_clock}

* Start with the input low: every true rail low and the mid node of every true rail high.
* The fast cold corner needs these to find its operating point.
.ic v(xl.vddl)={vdd}
.if (bench_dac >= 1)
.ic v(vtrkp)={dac*(vdd+supply_shift)/1024} v(vtrkn)={(1023-dac)*(vdd+supply_shift)/1024}
.endif
.ic v(xl.e1p)=0 v(xl.e1n)={vdd} v(xl.xe1.mp)={vdd} v(xl.xe1.mn)=0
.ic v(xl.e2p)=0 v(xl.e2n)={vdd} v(xl.xe2.mp)={vdd} v(xl.xe2.mn)=0
.ic v(t0p)=0 v(t0n)={vdd} v(xl.xs0.mp)={vdd} v(xl.xs0.mn)=0
.ic v(t1p)=0 v(t1n)={vdd} v(xl.xs1.mp)={vdd} v(xl.xs1.mn)=0
.ic v(t2p)=0 v(t2n)={vdd} v(xl.xs2.mp)={vdd} v(xl.xs2.mn)=0
.ic v(t3p)=0 v(t3n)={vdd} v(xl.xs3.mp)={vdd} v(xl.xs3.mn)=0
.ic v(t4p)=0 v(t4n)={vdd} v(xl.xs4.mp)={vdd} v(xl.xs4.mn)=0
.ic v(t5p)=0 v(t5n)={vdd} v(xl.xs5.mp)={vdd} v(xl.xs5.mn)=0
.ic v(t6p)=0 v(t6n)={vdd} v(xl.xs6.mp)={vdd} v(xl.xs6.mn)=0
.ic v(t7p)=0 v(t7n)={vdd} v(xl.xs7.mp)={vdd} v(xl.xs7.mn)=0
.ic v(t8p)=0 v(t8n)={vdd} v(xl.xs8.mp)={vdd} v(xl.xs8.mn)=0
.ic v(xl.dp)=0 v(xl.dn)={vdd} v(xl.xs9.mp)={vdd} v(xl.xs9.mn)=0

* The bench makes a run that stalls once more at 4 ps.
.param max_step=5p
.options method=trap
.tran 1p {stop} 0 {max_step} uic

.control
run
wrdata line.dat v(t0p)-v(t0n) v(t1p)-v(t1n) v(t2p)-v(t2n) v(t3p)-v(t3n) v(t4p)-v(t4n) v(t5p)-v(t5n) v(t6p)-v(t6n) v(t7p)-v(t7n) v(t8p)-v(t8n) v(xl.vddl) i(vline) v(xl.xe1.mn)-v(xl.xe1.mp) v(xl.xe2.mn)-v(xl.xe2.mp) v(xl.xs0.mn)-v(xl.xs0.mp) v(xl.xs1.mn)-v(xl.xs1.mp) v(xl.xs2.mn)-v(xl.xs2.mp) v(xl.xs3.mn)-v(xl.xs3.mp) v(xl.xs4.mn)-v(xl.xs4.mp) v(xl.xs5.mn)-v(xl.xs5.mp) v(xl.xs6.mn)-v(xl.xs6.mp) v(xl.xs7.mn)-v(xl.xs7.mp) v(xl.xs8.mn)-v(xl.xs8.mp) v(xl.xs9.mn)-v(xl.xs9.mp) v(vtrkp) v(vtrkn)
wrdata line_out.dat v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8)
echo cacsam_run_complete
.endc
.end
