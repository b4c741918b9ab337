* Cacsam output buffer: oe stepped across the period, one buffer for each oe timing
.include header.spice
.include cells.spice

* tracked point at tt: the 2 GHz lock band at fine 127, with vddl as the line bench settles it
.param period=500p coarse=22 vddl=0.602
* tap edges after a period boundary in the nominal run at tt
.param rise=137.6p fall=397.3p
.param start={4*period} stop={start+7*period}

* tap rails from a copy of the line stage on vddl at the coarse code, with the next stage as its load
Vddl vl 0 pwl(0 0 100p {vddl})
* tracking element at the DAC's lowest code
Vtp vtp 0 0
Vtn vtn 0 pwl(0 0 100p {vdd*1023/1024})
Va da 0 pulse(0 {vddl} 0 20p 20p {period/2-20p} {period})
Vb db 0 pulse({vddl} 0 0 20p 20p {period/2-20p} {period})
Vc0 c0 0 pwl(0 0 100p {vdd*(floor(coarse/1)-2*floor(coarse/2))})
Vc1 c1 0 pwl(0 0 100p {vdd*(floor(coarse/2)-2*floor(coarse/4))})
Vc2 c2 0 pwl(0 0 100p {vdd*(floor(coarse/4)-2*floor(coarse/8))})
Vc3 c3 0 pwl(0 0 100p {vdd*(floor(coarse/8)-2*floor(coarse/16))})
Vc4 c4 0 pwl(0 0 100p {vdd*(floor(coarse/16)-2*floor(coarse/32))})
Vc5 c5 0 pwl(0 0 100p {vdd*(floor(coarse/32)-2*floor(coarse/64))})
Xshape da db sa sb c0 c1 c2 c3 c4 c5 vtp vtn vl 0 cacsam_stage
Xtap sa sb inp inn c0 c1 c2 c3 c4 c5 vtp vtn vl 0 cacsam_stage
Xnext inp inn na nb c0 c1 c2 c3 c4 c5 vtp vtn vl 0 cacsam_stage
Cw_inp inp 0 {cw_local}
Cw_inn inn 0 {cw_local}
* rail replicas for further buffers, so that they do not slow the stage
Erp rp 0 inp 0 1
Ern rn 0 inn 0 1

* Supplies ramp from zero under uic, because the operating point of many latches does not converge.
Vdd0 vd0 0 pwl(0 0 100p {vdd})

* each oe rises at its own time after start and falls four periods later; buffer 0 loads the
* stage and the others hang on the rail replicas
.param on0={start+0*period/10}
.param on1={start+1*period/10}
.param on2={start+2*period/10}
.param on3={start+3*period/10}
.param on4={start+4*period/10}
.param on5={start+5*period/10}
.param on6={start+6*period/10}
.param on7={start+7*period/10}
.param on8={start+8*period/10}
.param on9={start+9*period/10}
.param on10={start+rise-3p}
.param on11={start+rise-1p}
.param on12={start+rise}
.param on13={start+rise+1p}
.param on14={start+rise+3p}
.param on15={start+fall-3p}
.param on16={start+fall-1p}
.param on17={start+fall}
.param on18={start+fall+1p}
.param on19={start+fall+3p}
Voe0 oe0 0 pwl(0 0 {on0} 0 {on0+10p} {vdd} {on0+4*period} {vdd} {on0+4*period+10p} 0)
X0 inp inn oe0 tap0 out0 vd0 0 cacsam_outbuf
Ctap0 tap0 0 3f
Cout0 out0 0 10f
Voe1 oe1 0 pwl(0 0 {on1} 0 {on1+10p} {vdd} {on1+4*period} {vdd} {on1+4*period+10p} 0)
X1 rp rn oe1 tap1 out1 vd0 0 cacsam_outbuf
Ctap1 tap1 0 3f
Cout1 out1 0 10f
Voe2 oe2 0 pwl(0 0 {on2} 0 {on2+10p} {vdd} {on2+4*period} {vdd} {on2+4*period+10p} 0)
X2 rp rn oe2 tap2 out2 vd0 0 cacsam_outbuf
Ctap2 tap2 0 3f
Cout2 out2 0 10f
Voe3 oe3 0 pwl(0 0 {on3} 0 {on3+10p} {vdd} {on3+4*period} {vdd} {on3+4*period+10p} 0)
X3 rp rn oe3 tap3 out3 vd0 0 cacsam_outbuf
Ctap3 tap3 0 3f
Cout3 out3 0 10f
Voe4 oe4 0 pwl(0 0 {on4} 0 {on4+10p} {vdd} {on4+4*period} {vdd} {on4+4*period+10p} 0)
X4 rp rn oe4 tap4 out4 vd0 0 cacsam_outbuf
Ctap4 tap4 0 3f
Cout4 out4 0 10f
Voe5 oe5 0 pwl(0 0 {on5} 0 {on5+10p} {vdd} {on5+4*period} {vdd} {on5+4*period+10p} 0)
X5 rp rn oe5 tap5 out5 vd0 0 cacsam_outbuf
Ctap5 tap5 0 3f
Cout5 out5 0 10f
Voe6 oe6 0 pwl(0 0 {on6} 0 {on6+10p} {vdd} {on6+4*period} {vdd} {on6+4*period+10p} 0)
X6 rp rn oe6 tap6 out6 vd0 0 cacsam_outbuf
Ctap6 tap6 0 3f
Cout6 out6 0 10f
Voe7 oe7 0 pwl(0 0 {on7} 0 {on7+10p} {vdd} {on7+4*period} {vdd} {on7+4*period+10p} 0)
X7 rp rn oe7 tap7 out7 vd0 0 cacsam_outbuf
Ctap7 tap7 0 3f
Cout7 out7 0 10f
Voe8 oe8 0 pwl(0 0 {on8} 0 {on8+10p} {vdd} {on8+4*period} {vdd} {on8+4*period+10p} 0)
X8 rp rn oe8 tap8 out8 vd0 0 cacsam_outbuf
Ctap8 tap8 0 3f
Cout8 out8 0 10f
Voe9 oe9 0 pwl(0 0 {on9} 0 {on9+10p} {vdd} {on9+4*period} {vdd} {on9+4*period+10p} 0)
X9 rp rn oe9 tap9 out9 vd0 0 cacsam_outbuf
Ctap9 tap9 0 3f
Cout9 out9 0 10f
Voe10 oe10 0 pwl(0 0 {on10} 0 {on10+10p} {vdd} {on10+4*period} {vdd} {on10+4*period+10p} 0)
X10 rp rn oe10 tap10 out10 vd0 0 cacsam_outbuf
Ctap10 tap10 0 3f
Cout10 out10 0 10f
Voe11 oe11 0 pwl(0 0 {on11} 0 {on11+10p} {vdd} {on11+4*period} {vdd} {on11+4*period+10p} 0)
X11 rp rn oe11 tap11 out11 vd0 0 cacsam_outbuf
Ctap11 tap11 0 3f
Cout11 out11 0 10f
Voe12 oe12 0 pwl(0 0 {on12} 0 {on12+10p} {vdd} {on12+4*period} {vdd} {on12+4*period+10p} 0)
X12 rp rn oe12 tap12 out12 vd0 0 cacsam_outbuf
Ctap12 tap12 0 3f
Cout12 out12 0 10f
Voe13 oe13 0 pwl(0 0 {on13} 0 {on13+10p} {vdd} {on13+4*period} {vdd} {on13+4*period+10p} 0)
X13 rp rn oe13 tap13 out13 vd0 0 cacsam_outbuf
Ctap13 tap13 0 3f
Cout13 out13 0 10f
Voe14 oe14 0 pwl(0 0 {on14} 0 {on14+10p} {vdd} {on14+4*period} {vdd} {on14+4*period+10p} 0)
X14 rp rn oe14 tap14 out14 vd0 0 cacsam_outbuf
Ctap14 tap14 0 3f
Cout14 out14 0 10f
Voe15 oe15 0 pwl(0 0 {on15} 0 {on15+10p} {vdd} {on15+4*period} {vdd} {on15+4*period+10p} 0)
X15 rp rn oe15 tap15 out15 vd0 0 cacsam_outbuf
Ctap15 tap15 0 3f
Cout15 out15 0 10f
Voe16 oe16 0 pwl(0 0 {on16} 0 {on16+10p} {vdd} {on16+4*period} {vdd} {on16+4*period+10p} 0)
X16 rp rn oe16 tap16 out16 vd0 0 cacsam_outbuf
Ctap16 tap16 0 3f
Cout16 out16 0 10f
Voe17 oe17 0 pwl(0 0 {on17} 0 {on17+10p} {vdd} {on17+4*period} {vdd} {on17+4*period+10p} 0)
X17 rp rn oe17 tap17 out17 vd0 0 cacsam_outbuf
Ctap17 tap17 0 3f
Cout17 out17 0 10f
Voe18 oe18 0 pwl(0 0 {on18} 0 {on18+10p} {vdd} {on18+4*period} {vdd} {on18+4*period+10p} 0)
X18 rp rn oe18 tap18 out18 vd0 0 cacsam_outbuf
Ctap18 tap18 0 3f
Cout18 out18 0 10f
Voe19 oe19 0 pwl(0 0 {on19} 0 {on19+10p} {vdd} {on19+4*period} {vdd} {on19+4*period+10p} 0)
X19 rp rn oe19 tap19 out19 vd0 0 cacsam_outbuf
Ctap19 tap19 0 3f
Cout19 out19 0 10f

* abstol is raised to 0.1 nA, because with several buffers on one supply Newton never met the
* default 1 pA on the supply branch and the step collapsed.
.option klu abstol=1e-10
.tran 0.5p {stop} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata outbuf_gating.txt v(inp) v(inn) v(tap0) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15) v(out16) v(out17) v(out18) v(out19)
echo cacsam_run_complete
.endc
.end
