* Cacsam stage sensitivity bench: one stage between two others on a fixed vddl, one device offset
.include header.spice
.include cells.spice

.param period=500p coarse=27 vddl=0.63 stop={7*period}

* The bench writes cacsam_stage_dut, a copy of the stage with delvtrand on one device, ahead of .control.
Vddl vl 0 pwl(0 0 100p {vddl})
* tracking element at the DAC's lowest code
Vtp vtp 0 0
Vtn vtn 0 pwl(0 0 100p {vdd*1023/1024})
Vdd vdd 0 pwl(0 0 100p {vdd})
Voe oe 0 pwl(0 0 100p {vdd})
Va da 0 pulse(0 {vddl} {period/5} 20p 20p {period/2-20p} {period})
Vb db 0 pulse({vddl} 0 {period/5} 20p 20p {period/2-20p} {period})
Vc0 c0 0 pwl(0 0 100p {vdd*(floor(coarse/1)-2*floor(coarse/2))})
Vc1 c1 0 pwl(0 0 100p {vdd*(floor(coarse/2)-2*floor(coarse/4))})
Vc2 c2 0 pwl(0 0 100p {vdd*(floor(coarse/4)-2*floor(coarse/8))})
Vc3 c3 0 pwl(0 0 100p {vdd*(floor(coarse/8)-2*floor(coarse/16))})
Vc4 c4 0 pwl(0 0 100p {vdd*(floor(coarse/16)-2*floor(coarse/32))})
Vc5 c5 0 pwl(0 0 100p {vdd*(floor(coarse/32)-2*floor(coarse/64))})

* a shaping stage gives the stage under test a real rail, and a further stage and the restorers load it
Xshape da db sa sb c0 c1 c2 c3 c4 c5 vtp vtn vl 0 cacsam_stage
Xdut sa sb ta tb c0 c1 c2 c3 c4 c5 vtp vtn vl 0 cacsam_stage_dut
Xnext ta tb na nb c0 c1 c2 c3 c4 c5 vtp vtn vl 0 cacsam_stage
Xlast na nb la lb c0 c1 c2 c3 c4 c5 vtp vtn vl 0 cacsam_stage
Cw_sa sa 0 {cw_local}
Cw_sb sb 0 {cw_local}
Cw_ta ta 0 {cw_local}
Cw_tb tb 0 {cw_local}
Cw_na na 0 {cw_local}
Cw_nb nb 0 {cw_local}
Xobs sa sb oe taps outs vdd 0 cacsam_outbuf
Xobt ta tb oe tapt outt vdd 0 cacsam_outbuf
Xobn na nb oe tapn outn vdd 0 cacsam_outbuf
Ctaps taps 0 {cw_clock}
Ctapt tapt 0 {cw_clock}
Ctapn tapn 0 {cw_clock}
Couts outs 0 {10f*c_spread}
Coutt outt 0 {10f*c_spread}
Coutn outn 0 {10f*c_spread}

.options method=trap abstol=1e-10
.tran 0.5p {stop} 0 1p uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata stage.txt v(sa) v(ta)
echo cacsam_run_complete
.endc
.end
