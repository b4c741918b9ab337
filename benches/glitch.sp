* Cacsam glitch bench: output pulses of the whole IP on transistors, the boot or one event from its end
.include header.spice
.include cells.spice
.include "../blocks/cacsam_line.sp"
.include "../blocks/cacsam_analog.sp"

* The run ends when the wrapper raises done, or at run_limit. A run from zero volts (boot=1) keeps
* every node from save_from on when keep_state=1, as the boot does; an event run (boot=0) starts from
* the boot's end.
.param period=500p first_edge=100p step=3p run_limit=60000p boot=1 keep_state=1 save_from=0
.csparam done_level={vdd/2}
.csparam boot={boot}
.csparam keep_state={keep_state}
.csparam step={step}
.csparam run_limit={run_limit}
.csparam save_from={save_from}
* An event run sets clock_stop=1 and writes its own pair of input sources, continuing the boot's.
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
+ trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk_fast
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

* logic; the chip reset pin comes from the wrapper so that it falls at a stated time after a logic edge
* ngspice lowers the case of sim_args, so the image sits in the run folder: benches/glitch.py
* compiles glitch_cosim.vvp there with the run's presets and events, and a run by hand needs its copy
* and glitch_start.ic.
abridge_in [clk_logic por_n early late snap8 snap7 snap6 snap5 snap4 snap3 snap2 snap1] [d_clk_logic d_por_n d_early d_late d_snap8 d_snap7 d_snap6 d_snap5 d_snap4 d_snap3 d_snap2 d_snap1] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
alogic [d_clk_logic d_por_n d_early d_late d_snap8 d_snap7 d_snap6 d_snap5 d_snap4 d_snap3 d_snap2 d_snap1] [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_u15 d_u14 d_u13 d_u12 d_u11 d_u10 d_u9 d_u8 d_u7 d_u6 d_u5 d_u4 d_u3 d_u2 d_u1 d_oe8 d_oe7 d_oe6 d_oe5 d_oe4 d_oe3 d_oe2 d_oe1 d_trk9 d_trk8 d_trk7 d_trk6 d_trk5 d_trk4 d_trk3 d_trk2 d_trk1 d_trk0 d_trk_fast d_locked d_rst_n_in d_done] null logic
.model logic d_cosim simulation="ivlng" sim_args=["glitch_cosim.vvp"] delay=1e-12
abridge_out [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_u15 d_u14 d_u13 d_u12 d_u11 d_u10 d_u9 d_u8 d_u7 d_u6 d_u5 d_u4 d_u3 d_u2 d_u1 d_oe8 d_oe7 d_oe6 d_oe5 d_oe4 d_oe3 d_oe2 d_oe1 d_trk9 d_trk8 d_trk7 d_trk6 d_trk5 d_trk4 d_trk3 d_trk2 d_trk1 d_trk0 d_trk_fast d_locked d_rst_n_in d_done] [a_c5 a_c4 a_c3 a_c2 a_c1 a_c0 a_m7 a_m6 a_m5 a_m4 a_m3 a_m2 a_m1 a_u15 a_u14 a_u13 a_u12 a_u11 a_u10 a_u9 a_u8 a_u7 a_u6 a_u5 a_u4 a_u3 a_u2 a_u1 a_oe8 a_oe7 a_oe6 a_oe5 a_oe4 a_oe3 a_oe2 a_oe1 a_trk9 a_trk8 a_trk7 a_trk6 a_trk5 a_trk4 a_trk3 a_trk2 a_trk1 a_trk0 a_trk_fast a_locked a_rst_n_in done] from_logic
* The logic's outputs are 0 in the operating point and ramp from there, so an event run that
* starts from the boot's end would see every code, enable and the chip reset low for 20 ps. Each
* line therefore holds its value of the boot's end (hold_NAME) until release and then follows the
* bridge over 20 ps. The boot releases them before its start.
.param release=-20p
.param hold_c5=0 hold_c4=0 hold_c3=0 hold_c2=0 hold_c1=0 hold_c0=0 hold_m7=0 hold_m6=0 hold_m5=0 hold_m4=0 hold_m3=0 hold_m2=0 hold_m1=0 hold_u15=0 hold_u14=0 hold_u13=0 hold_u12=0 hold_u11=0 hold_u10=0 hold_u9=0
.param hold_u8=0 hold_u7=0 hold_u6=0 hold_u5=0 hold_u4=0 hold_u3=0 hold_u2=0 hold_u1=0 hold_oe8=0 hold_oe7=0 hold_oe6=0 hold_oe5=0 hold_oe4=0 hold_oe3=0 hold_oe2=0 hold_oe1=0 hold_trk9=0 hold_trk8=0 hold_trk7=0 hold_trk6=0 hold_trk5=0 hold_trk4=0 hold_trk3=0 hold_trk2=0 hold_trk1=0 hold_trk0=0 hold_trk_fast=0 hold_locked=0 hold_rst_n_in=0
B_c5 c5 0 V={hold_c5} + (v(a_c5) - {hold_c5}) * max(0, min(1, (time - {release}) / 20p))
B_c4 c4 0 V={hold_c4} + (v(a_c4) - {hold_c4}) * max(0, min(1, (time - {release}) / 20p))
B_c3 c3 0 V={hold_c3} + (v(a_c3) - {hold_c3}) * max(0, min(1, (time - {release}) / 20p))
B_c2 c2 0 V={hold_c2} + (v(a_c2) - {hold_c2}) * max(0, min(1, (time - {release}) / 20p))
B_c1 c1 0 V={hold_c1} + (v(a_c1) - {hold_c1}) * max(0, min(1, (time - {release}) / 20p))
B_c0 c0 0 V={hold_c0} + (v(a_c0) - {hold_c0}) * max(0, min(1, (time - {release}) / 20p))
B_m7 m7 0 V={hold_m7} + (v(a_m7) - {hold_m7}) * max(0, min(1, (time - {release}) / 20p))
B_m6 m6 0 V={hold_m6} + (v(a_m6) - {hold_m6}) * max(0, min(1, (time - {release}) / 20p))
B_m5 m5 0 V={hold_m5} + (v(a_m5) - {hold_m5}) * max(0, min(1, (time - {release}) / 20p))
B_m4 m4 0 V={hold_m4} + (v(a_m4) - {hold_m4}) * max(0, min(1, (time - {release}) / 20p))
B_m3 m3 0 V={hold_m3} + (v(a_m3) - {hold_m3}) * max(0, min(1, (time - {release}) / 20p))
B_m2 m2 0 V={hold_m2} + (v(a_m2) - {hold_m2}) * max(0, min(1, (time - {release}) / 20p))
B_m1 m1 0 V={hold_m1} + (v(a_m1) - {hold_m1}) * max(0, min(1, (time - {release}) / 20p))
B_u15 u15 0 V={hold_u15} + (v(a_u15) - {hold_u15}) * max(0, min(1, (time - {release}) / 20p))
B_u14 u14 0 V={hold_u14} + (v(a_u14) - {hold_u14}) * max(0, min(1, (time - {release}) / 20p))
B_u13 u13 0 V={hold_u13} + (v(a_u13) - {hold_u13}) * max(0, min(1, (time - {release}) / 20p))
B_u12 u12 0 V={hold_u12} + (v(a_u12) - {hold_u12}) * max(0, min(1, (time - {release}) / 20p))
B_u11 u11 0 V={hold_u11} + (v(a_u11) - {hold_u11}) * max(0, min(1, (time - {release}) / 20p))
B_u10 u10 0 V={hold_u10} + (v(a_u10) - {hold_u10}) * max(0, min(1, (time - {release}) / 20p))
B_u9 u9 0 V={hold_u9} + (v(a_u9) - {hold_u9}) * max(0, min(1, (time - {release}) / 20p))
B_u8 u8 0 V={hold_u8} + (v(a_u8) - {hold_u8}) * max(0, min(1, (time - {release}) / 20p))
B_u7 u7 0 V={hold_u7} + (v(a_u7) - {hold_u7}) * max(0, min(1, (time - {release}) / 20p))
B_u6 u6 0 V={hold_u6} + (v(a_u6) - {hold_u6}) * max(0, min(1, (time - {release}) / 20p))
B_u5 u5 0 V={hold_u5} + (v(a_u5) - {hold_u5}) * max(0, min(1, (time - {release}) / 20p))
B_u4 u4 0 V={hold_u4} + (v(a_u4) - {hold_u4}) * max(0, min(1, (time - {release}) / 20p))
B_u3 u3 0 V={hold_u3} + (v(a_u3) - {hold_u3}) * max(0, min(1, (time - {release}) / 20p))
B_u2 u2 0 V={hold_u2} + (v(a_u2) - {hold_u2}) * max(0, min(1, (time - {release}) / 20p))
B_u1 u1 0 V={hold_u1} + (v(a_u1) - {hold_u1}) * max(0, min(1, (time - {release}) / 20p))
B_oe8 oe8 0 V={hold_oe8} + (v(a_oe8) - {hold_oe8}) * max(0, min(1, (time - {release}) / 20p))
B_oe7 oe7 0 V={hold_oe7} + (v(a_oe7) - {hold_oe7}) * max(0, min(1, (time - {release}) / 20p))
B_oe6 oe6 0 V={hold_oe6} + (v(a_oe6) - {hold_oe6}) * max(0, min(1, (time - {release}) / 20p))
B_oe5 oe5 0 V={hold_oe5} + (v(a_oe5) - {hold_oe5}) * max(0, min(1, (time - {release}) / 20p))
B_oe4 oe4 0 V={hold_oe4} + (v(a_oe4) - {hold_oe4}) * max(0, min(1, (time - {release}) / 20p))
B_oe3 oe3 0 V={hold_oe3} + (v(a_oe3) - {hold_oe3}) * max(0, min(1, (time - {release}) / 20p))
B_oe2 oe2 0 V={hold_oe2} + (v(a_oe2) - {hold_oe2}) * max(0, min(1, (time - {release}) / 20p))
B_oe1 oe1 0 V={hold_oe1} + (v(a_oe1) - {hold_oe1}) * max(0, min(1, (time - {release}) / 20p))
B_trk9 trk9 0 V={hold_trk9} + (v(a_trk9) - {hold_trk9}) * max(0, min(1, (time - {release}) / 20p))
B_trk8 trk8 0 V={hold_trk8} + (v(a_trk8) - {hold_trk8}) * max(0, min(1, (time - {release}) / 20p))
B_trk7 trk7 0 V={hold_trk7} + (v(a_trk7) - {hold_trk7}) * max(0, min(1, (time - {release}) / 20p))
B_trk6 trk6 0 V={hold_trk6} + (v(a_trk6) - {hold_trk6}) * max(0, min(1, (time - {release}) / 20p))
B_trk5 trk5 0 V={hold_trk5} + (v(a_trk5) - {hold_trk5}) * max(0, min(1, (time - {release}) / 20p))
B_trk4 trk4 0 V={hold_trk4} + (v(a_trk4) - {hold_trk4}) * max(0, min(1, (time - {release}) / 20p))
B_trk3 trk3 0 V={hold_trk3} + (v(a_trk3) - {hold_trk3}) * max(0, min(1, (time - {release}) / 20p))
B_trk2 trk2 0 V={hold_trk2} + (v(a_trk2) - {hold_trk2}) * max(0, min(1, (time - {release}) / 20p))
B_trk1 trk1 0 V={hold_trk1} + (v(a_trk1) - {hold_trk1}) * max(0, min(1, (time - {release}) / 20p))
B_trk0 trk0 0 V={hold_trk0} + (v(a_trk0) - {hold_trk0}) * max(0, min(1, (time - {release}) / 20p))
B_trk_fast trk_fast 0 V={hold_trk_fast} + (v(a_trk_fast) - {hold_trk_fast}) * max(0, min(1, (time - {release}) / 20p))
B_locked locked 0 V={hold_locked} + (v(a_locked) - {hold_locked}) * max(0, min(1, (time - {release}) / 20p))
B_rst_n_in rst_n_in 0 V={hold_rst_n_in} + (v(a_rst_n_in) - {hold_rst_n_in}) * max(0, min(1, (time - {release}) / 20p))
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20e-12 t_fall=20e-12)

* The boot's start has the power-on RC node at vdd. An event's start has every node of the boot's
* end, without uic, so the operating point solves only the devices' internal nodes.
.include glitch_start.ic

* A run from zero volts holds vtrkp and vtrkn at the DAC's levels through 1 Ohm until vtrk_release.
* The line's start-up from zero volts moves the element's charge onto both nodes, by about 20 mV at
* tt, and through the DAC's slow path that offset would take hundreds of ns to go. The logic keeps
* the DAC's fast path closed past the release.
.param vtrk_release=0 vtrk_low=0 vtrk_high=0
Bhold_p xana.vtrkp 0 I=(v(xana.vtrkp) - {vtrk_low}) / (time < {vtrk_release} ? 1 : 1e12)
Bhold_n xana.vtrkn 0 I=(v(xana.vtrkn) - {vtrk_high}) / (time < {vtrk_release} ? 1 : 1e12)
.options method=trap
.save v(xana.tap0) v(xana.tap8) v(xana.vtrkp) v(xana.vtrkn) v(rst_n_in) v(done) v(clk_logic) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(m7) v(m6) v(m5) v(m4) v(m3) v(m2) v(m1) v(u15) v(u14) v(u13) v(u12) v(u11) v(u10) v(u9) v(u8) v(u7) v(u6) v(u5) v(u4) v(u3) v(u2) v(u1) v(oe1) v(oe2) v(oe3) v(oe4) v(oe5) v(oe6) v(oe7) v(oe8)
+ v(trk9) v(trk8) v(trk7) v(trk6) v(trk5) v(trk4) v(trk3) v(trk2) v(trk1) v(trk0) v(trk_fast) v(xana.xline.vddl)

.control
set wr_singlescale
set wr_vecnames
stop when v(done) > $&done_level
if $&boot > 0
  if $&keep_state > 0
    save all
    tran $&step $&run_limit $&save_from $&step uic
    set filetype=ascii
    write glitch_boot.raw
  else
    tran $&step $&run_limit 0 $&step uic
  end
else
  tran $&step $&run_limit 0 $&step
end
wrdata glitch.txt v(xana.tap0) v(xana.tap8) v(xana.vtrkp) v(xana.vtrkn) v(rst_n_in) v(done) v(clk_logic) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(m7) v(m6) v(m5) v(m4) v(m3) v(m2) v(m1) v(u15) v(u14) v(u13) v(u12) v(u11) v(u10) v(u9) v(u8) v(u7) v(u6) v(u5) v(u4) v(u3) v(u2) v(u1) v(oe1) v(oe2) v(oe3) v(oe4) v(oe5) v(oe6) v(oe7) v(oe8) v(trk9) v(trk8) v(trk7) v(trk6) v(trk5) v(trk4) v(trk3) v(trk2) v(trk1) v(trk0) v(trk_fast) v(xana.xline.vddl)
echo cacsam_run_complete
.endc
.end
