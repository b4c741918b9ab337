* Cacsam sampler bench: ref and taps 1 to 8 through output-buffer copies, clk_logic from the divider
.include header.spice
.include cells.spice

.param vddl_level={0.8*vdd}
.param period=500p stop=2150p

Vdrv vdd_drv 0 {vdd}
Vsmp vdd_smp 0 {vdd}

* rails at a line-like swing: ref, and a line of one period on the taps
* The bench sets bench_edges=1 and writes rails with its own edge for every cycle.
.param bench_edges=0
.if (bench_edges == 0)
Vrf_p rf_p 0 pulse(0 {vddl_level} 290p 20p 20p {period/2-20p} {period})
Vrf_n rf_n 0 pulse({vddl_level} 0 290p 20p 20p {period/2-20p} {period})
Vt1_p t1_p 0 pulse(0 {vddl_level} {290p+1*period/8} 20p 20p {period/2-20p} {period})
Vt1_n t1_n 0 pulse({vddl_level} 0 {290p+1*period/8} 20p 20p {period/2-20p} {period})
Vt2_p t2_p 0 pulse(0 {vddl_level} {290p+2*period/8} 20p 20p {period/2-20p} {period})
Vt2_n t2_n 0 pulse({vddl_level} 0 {290p+2*period/8} 20p 20p {period/2-20p} {period})
Vt3_p t3_p 0 pulse(0 {vddl_level} {290p+3*period/8} 20p 20p {period/2-20p} {period})
Vt3_n t3_n 0 pulse({vddl_level} 0 {290p+3*period/8} 20p 20p {period/2-20p} {period})
Vt4_p t4_p 0 pulse(0 {vddl_level} {290p+4*period/8} 20p 20p {period/2-20p} {period})
Vt4_n t4_n 0 pulse({vddl_level} 0 {290p+4*period/8} 20p 20p {period/2-20p} {period})
Vt5_p t5_p 0 pulse(0 {vddl_level} {290p+5*period/8} 20p 20p {period/2-20p} {period})
Vt5_n t5_n 0 pulse({vddl_level} 0 {290p+5*period/8} 20p 20p {period/2-20p} {period})
Vt6_p t6_p 0 pulse(0 {vddl_level} {290p+6*period/8} 20p 20p {period/2-20p} {period})
Vt6_n t6_n 0 pulse({vddl_level} 0 {290p+6*period/8} 20p 20p {period/2-20p} {period})
Vt7_p t7_p 0 pulse(0 {vddl_level} {290p+7*period/8} 20p 20p {period/2-20p} {period})
Vt7_n t7_n 0 pulse({vddl_level} 0 {290p+7*period/8} 20p 20p {period/2-20p} {period})
Vt8_p t8_p 0 pulse(0 {vddl_level} {290p+8*period/8} 20p 20p {period/2-20p} {period})
Vt8_n t8_n 0 pulse({vddl_level} 0 {290p+8*period/8} 20p 20p {period/2-20p} {period})
.endif

Xrf rf_p rf_n vdd_drv ref rf_out vdd_drv 0 cacsam_outbuf
Crf_out rf_out 0 {10f*c_spread}

* clk_logic from the divider on ref
* Where the netlist has no divider, the bench sets use_divider=0 and drives clk_logic itself.
.param use_divider=1
.if (use_divider == 1)
Xdiv ref clk_logic vdd_drv 0 cacsam_div4
.endif

Xt1 t1_p t1_n vdd_drv t1 t1_out vdd_drv 0 cacsam_outbuf
Ct1_out t1_out 0 {10f*c_spread}
Xt2 t2_p t2_n vdd_drv t2 t2_out vdd_drv 0 cacsam_outbuf
Ct2_out t2_out 0 {10f*c_spread}
Xt3 t3_p t3_n vdd_drv t3 t3_out vdd_drv 0 cacsam_outbuf
Ct3_out t3_out 0 {10f*c_spread}
Xt4 t4_p t4_n vdd_drv t4 t4_out vdd_drv 0 cacsam_outbuf
Ct4_out t4_out 0 {10f*c_spread}
Xt5 t5_p t5_n vdd_drv t5 t5_out vdd_drv 0 cacsam_outbuf
Ct5_out t5_out 0 {10f*c_spread}
Xt6 t6_p t6_n vdd_drv t6 t6_out vdd_drv 0 cacsam_outbuf
Ct6_out t6_out 0 {10f*c_spread}
Xt7 t7_p t7_n vdd_drv t7 t7_out vdd_drv 0 cacsam_outbuf
Ct7_out t7_out 0 {10f*c_spread}
Xt8 t8_p t8_n vdd_drv t8 t8_out vdd_drv 0 cacsam_outbuf
Ct8_out t8_out 0 {10f*c_spread}

* detector input on the ref net
Cref_load ref 0 {0.2f*c_spread}
Cclk_load clk_logic 0 {cw_clock}

Xsmp ref t1 t2 t3 t4 t5 t6 t7 t8 clk_logic snap1 snap2 snap3 snap4 snap5 snap6 snap7 snap8 vdd_smp 0 cacsam_sampler

.options method=trap klu reltol=1e-4
.tran 0.5p {stop} 0 1p uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata sampler.txt v(ref) v(clk_logic) i(vsmp) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(snap1) v(snap2) v(snap3) v(snap4) v(snap5) v(snap6) v(snap7) v(snap8)
rusage all
echo cacsam_run_complete
.endc
.end
