* Cacsam divider: a full-swing clock of 48 cycles into cacsam_div4
.include header.spice
.include cells.spice

.param frequency=2g cycles=48 edge=15p
.param period={1/frequency} stop={100p+cycles*period}

Vdd vd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 100p {edge} {edge} {period/2-edge} {period} {cycles})
Xdiv clk clk_logic vd 0 cacsam_div4
* logic clock tree input
Cload clk_logic 0 4f

.option klu
.tran 1p {stop} 0 1p

.control
run
set wr_singlescale
set wr_vecnames
wrdata div4.txt v(clk) v(clk_logic)
echo cacsam_run_complete
.endc
.end
