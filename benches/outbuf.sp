* Cacsam output buffer at a tracked point, on its own supply
.include header.spice
.include cells.spice

* tracked point at tt: the 2 GHz lock band at fine 127, with vddl as the line bench settles it
.param period=500p coarse=22 vddl=0.602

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
Vdd1 vd1 0 pwl(0 0 100p {vdd})
Voe oe 0 pwl(0 0 100p {vdd})
X0 inp inn oe tap0 out0 vd0 0 cacsam_outbuf
Ctap0 tap0 0 3f
Cout0 out0 0 10f

* abstol is raised to 0.1 nA, because with several buffers on one supply Newton never met the
* default 1 pA on the supply branch and the step collapsed.
.option klu abstol=1e-10
.tran 0.5p {12*period} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata outbuf.txt v(inp) v(inn) v(tap0) v(out0) i(vdd0)
echo cacsam_run_complete
.endc
.end
