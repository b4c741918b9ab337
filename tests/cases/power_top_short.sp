* short top netlist: one instance of each block, vdd in a comment and on a continuation line
.subckt cacsam_analog clk_inp clk_inn c0
+ oe1 ph1 early late snap1 clk_logic por_n vdd vss

Xline clk_inp clk_inn t0p t0n t1p t1n c0
+ vtrkp vtrkn vdd vss cacsam_line
Xdac trk0 trk_fast vtrkp vtrkn vdd vss cacsam_track_dac
Xob0 t0p t0n vdd tap0 out0 vdd vss cacsam_outbuf
Xob1 t1p t1n oe1 tap1 ph1 vdd vss cacsam_outbuf
Cdummy_out0 out0 vss {10f * c_spread}
Ndummy_p1 vdd tap1 vdd vdd pmos_lvt l=20n nfin=4
Xbbpd tap0 tap1 clk_logic por_n early late vdd vss cacsam_bbpd
Xsampler tap0 tap1 clk_logic snap1 vdd vss cacsam_sampler
Xdiv tap0 clk_logic vdd vss cacsam_div4
Xbias rst_n_in por_n vdd vss cacsam_bias

.ends cacsam_analog
