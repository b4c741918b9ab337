* Cacsam divider: 2 GHz input stopped high for 1 us, then low for 1 us, with 16 cycles around each stop
.include header.spice
.include cells.spice

.param period=500p hold=1u edge=15p
.param high_at={100p+16*period} restart={high_at+hold+period/2} low_at={restart+16*period}
.param low_end={low_at+hold} stop={low_end+16*period}

Vdd vd 0 {vdd}
* three bursts of 16 cycles and the high stop, in series
Vburst1 clk c1 pulse(0 {vdd} 100p {edge} {edge} {period/2-edge} {period} 16)
Vhigh c1 c2 pulse(0 {vdd} {high_at} {edge} {edge} {hold-edge} {2*hold} 1)
Vburst2 c2 c3 pulse(0 {vdd} {restart} {edge} {edge} {period/2-edge} {period} 16)
Vburst3 c3 0 pulse(0 {vdd} {low_end} {edge} {edge} {period/2-edge} {period} 16)
Xdiv clk clk_logic vd 0 cacsam_div4
* logic clock tree input
Cload clk_logic 0 4f

* The step may grow to 10 ps, because 1 ps steps through both stops cost over ten CPU minutes.
.option klu
.tran 1p {stop} 0 10p

.control
run
set wr_singlescale
set wr_vecnames
wrdata div4_stop.txt v(clk) v(clk_logic)
echo cacsam_run_complete
.endc
.end
