* Cacsam glitch bench: output pulses of the whole IP on transistors across a carry and the events of one run
.include header.spice
.include cells.spice
.include "../blocks/cacsam_line.sp"
.include "../blocks/cacsam_analog.sp"

* The run ends when the wrapper raises done, or at run_limit.
.param period=500p first_edge=100p step=3p run_limit=60000p
.csparam done_level={vdd/2}
* A run with a stopped reference sets clock_stop=1 and writes its own pair of input sources.
.param clock_stop=0

* supplies, and the input pair from the PLL through kit inverters
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
.if (clock_stop == 0)
Vin_p drive_p 0 pulse({vdd} 0 {first_edge} 15p 15p {period/2-15p} {period})
Vin_n drive_n 0 pulse(0 {vdd} {first_edge} 15p 15p {period/2-15p} {period})
.endif
Xdrv_p 0 vdrv drive_p clk_inp INVx2_ASAP7_75t_R
Xdrv_n 0 vdrv drive_n clk_inn INVx2_ASAP7_75t_R
Cw_clk_inp clk_inp 0 {cw_clock}
Cw_clk_inn clk_inn 0 {cw_clock}
Cw_rst rst_n_in 0 {cw_route}

Xana clk_inp clk_inn c0 c1 c2 c3 c4 c5 m1 m2 m3 m4 m5 m6 m7 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ oe1 oe2 oe3 oe4 oe5 oe6 oe7 oe8 rst_n_in ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 early late
+ snap1 snap2 snap3 snap4 snap5 snap6 snap7 snap8 clk_logic por_n vdd 0 cacsam_analog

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

* logic; the chip reset pin comes from the wrapper so that it falls at a stated time after a logic edge
* ngspice lowers the case of sim_args, so the image sits in the run folder: benches/glitch.py
* compiles glitch_cosim.vvp there with the run's presets and events, and a run by hand needs its copy.
abridge_in [clk_logic por_n early late snap8 snap7 snap6 snap5 snap4 snap3 snap2 snap1] [d_clk_logic d_por_n d_early d_late d_snap8 d_snap7 d_snap6 d_snap5 d_snap4 d_snap3 d_snap2 d_snap1] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
alogic [d_clk_logic d_por_n d_early d_late d_snap8 d_snap7 d_snap6 d_snap5 d_snap4 d_snap3 d_snap2 d_snap1] [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_u15 d_u14 d_u13 d_u12 d_u11 d_u10 d_u9 d_u8 d_u7 d_u6 d_u5 d_u4 d_u3 d_u2 d_u1 d_oe8 d_oe7 d_oe6 d_oe5 d_oe4 d_oe3 d_oe2 d_oe1 d_locked d_rst_n_in d_done] null logic
.model logic d_cosim simulation="ivlng" sim_args=["glitch_cosim.vvp"] delay=1e-12
abridge_out [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_u15 d_u14 d_u13 d_u12 d_u11 d_u10 d_u9 d_u8 d_u7 d_u6 d_u5 d_u4 d_u3 d_u2 d_u1 d_oe8 d_oe7 d_oe6 d_oe5 d_oe4 d_oe3 d_oe2 d_oe1 d_locked d_rst_n_in d_done] [c5 c4 c3 c2 c1 c0 m7 m6 m5 m4 m3 m2 m1 u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 oe8 oe7 oe6 oe5 oe4 oe3 oe2 oe1 locked rst_n_in done] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20e-12 t_fall=20e-12)

.ic v(xana.xbias.rc)={vdd}
.options method=trap
.tran {step} {run_limit} 0 {step} uic
.save v(xana.tap0) v(xana.tap8) v(rst_n_in) v(done) v(clk_logic) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(m7) v(m6) v(m5) v(m4) v(m3) v(m2) v(m1) v(u15) v(u14) v(u13) v(u12) v(u11) v(u10) v(u9) v(u8) v(u7) v(u6) v(u5) v(u4) v(u3) v(u2) v(u1) v(oe1) v(oe2) v(oe3) v(oe4) v(oe5) v(oe6) v(oe7) v(oe8)

.control
set wr_singlescale
set wr_vecnames
stop when v(done) > $&done_level
run
wrdata glitch.txt v(xana.tap0) v(xana.tap8) v(rst_n_in) v(done) v(clk_logic) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(m7) v(m6) v(m5) v(m4) v(m3) v(m2) v(m1) v(u15) v(u14) v(u13) v(u12) v(u11) v(u10) v(u9) v(u8) v(u7) v(u6) v(u5) v(u4) v(u3) v(u2) v(u1) v(oe1) v(oe2) v(oe3) v(oe4) v(oe5) v(oe6) v(oe7) v(oe8)
echo cacsam_run_complete
.endc
.end
