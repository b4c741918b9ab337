* Cacsam detector bench: ref and fb through output-buffer copies, clk_logic from the divider
.include header.spice
.include cells.spice

.param vddl_level={0.8*vdd}
.param period=500p phase=10p release=100p stop=2100p step=1p

Vdrv vdd_drv 0 {vdd}
Vdet vdd_det 0 {vdd}
Vrst rst_n 0 pwl(0 0 {release} 0 {release+20p} {vdd})

* ref and fb rails at a line-like swing, fb a steady phase behind ref
* The bench sets bench_edges=1 and writes rails with its own edge for every cycle.
.param bench_edges=0
.if (bench_edges == 0)
Vrf_p rf_p 0 pulse(0 {vddl_level} 290p 20p 20p {period/2-20p} {period})
Vrf_n rf_n 0 pulse({vddl_level} 0 290p 20p 20p {period/2-20p} {period})
Vfb_p fb_p 0 pulse(0 {vddl_level} {290p+phase} 20p 20p {period/2-20p} {period})
Vfb_n fb_n 0 pulse({vddl_level} 0 {290p+phase} 20p 20p {period/2-20p} {period})
.endif

Xrf rf_p rf_n vdd_drv ref rf_out vdd_drv 0 cacsam_outbuf
Crf_out rf_out 0 {10f*c_spread}
Xfb fb_p fb_n vdd_drv fb fb_out vdd_drv 0 cacsam_outbuf
Cfb_out fb_out 0 {10f*c_spread}

* clk_logic from the divider on ref, and a second divider loading fb alike
* Where the netlist has no divider, the bench sets use_divider=0 and drives clk_logic itself.
.param use_divider=1
.if (use_divider == 1)
Xdiv ref clk_logic vdd_drv 0 cacsam_div4
Xdiv_dummy fb dummy_clk vdd_drv 0 cacsam_div4
Cdummy_clk dummy_clk 0 {cw_clock}
.endif

* sampler inputs on the same tap nets
Cref_load ref 0 {0.4f*c_spread}
Cfb_load fb 0 {0.4f*c_spread}
Cclk_load clk_logic 0 {cw_clock}

Xdet ref fb clk_logic rst_n early late vdd_det 0 cacsam_bbpd

.options method=trap klu reltol=1e-4 abstol=1e-12 vntol=1e-6
.tran 0.5p {stop} 0 {step} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata detector.txt v(ref) v(fb) v(clk_logic) v(xdet.cks) v(xdet.late_g) v(xdet.early_g) v(late) v(early) i(vdet)
rusage all
echo cacsam_run_complete
.endc
.end
