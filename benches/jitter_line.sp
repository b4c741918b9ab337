* Cacsam jitter bench: the line at its lock codes, every tap with its buffer into 10 fF
.include header.spice
.include cells.spice
.include "../blocks/cacsam_line.sp"

.param coarse=22 fine=85 dac=0 period=500p stop=3.8n max_step=5p
.param vtrkp_level={dac*vdd/1024} vtrkn_level={(1023-dac)*vdd/1024}
* The kick run sets vddl_held=1 and holds vddl with a source of its own, and kick_sources to
* the number of its kick sources Ikick0, Ikick1 and so on.
.param vddl_held=0 kick_sources=0
.csparam kick_sources={kick_sources}

Vline vline 0 {vdd}
Vbuf vdd 0 {vdd}
Vss vss 0 0

* input pair, first rising edge at period/5
Vsrcp srcp 0 pulse(0 {vdd} {period/5} 15p 15p {period/2-15p} {period})
Vsrcn srcn 0 pulse({vdd} 0 {period/5} 15p 15p {period/2-15p} {period})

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

Xl inp inn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+ c0 c1 c2 c3 c4 c5 m1 m2 m3 m4 m5 m6 m7 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ vtrkp vtrkn vline vss cacsam_line

* The tracking element at the DAC's levels for its code, from ideal sources, because a run of a
* few nanoseconds would otherwise watch vtrkp settle behind the DAC. The bench adds the DAC's own
* noise from kT/C.
Vtrkp vtrkp 0 {vtrkp_level}
Vtrkn vtrkn 0 {vtrkn_level}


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

* start with the input low: true rails low, their mid nodes high
.if (vddl_held == 0)
.ic v(xl.vddl)={vdd}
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

.options method=trap
.tran 0.5p {stop} 0 {max_step} uic

.control
set wr_singlescale
set wr_vecnames

* kick currents
set kicks = ( )
let k = 0
while k < kick_sources
  set kicks = ( $kicks "@ikick{$&k}[current]" )
  let k = k + 1
end
save all $kicks

rusage time
run
if kick_sources > 0
  wrdata jitter_kicks.txt v(t0p) v(t0n) v(t8p) v(t8n) v(out8) v(xl.vddl) $kicks i(vline)
else
  wrdata jitter_op.txt v(t0p) v(t0n) v(t8p) v(t8n) v(out8) v(xl.vddl) v(xl.xs4.mp) v(xl.xs4.mn) v(t4p) v(t4n)
  + v(t3p) v(t3n) v(xl.xe1.mp) v(xl.xe1.mn) v(xl.e1p) v(xl.e1n) v(inp) v(inn) v(xob8.xa) v(xob8.xb) v(tap8) v(xob8.gb) v(xob8.gs) i(vline)
end
rusage time
echo cacsam_run_complete
.endc
.end
