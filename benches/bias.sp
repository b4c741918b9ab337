* Cacsam power-on reset: 100 ns supply ramp, then a chip reset at 400 ns
.include header.spice
.include cells.spice

.param ramp=100n reset_at=400n stop=500n

* supply ramp and chip reset
Vdd vd 0 pwl(0 0 {ramp} {vdd})
Vrst rst_n_in 0 pwl(0 0 {ramp} {vdd} {reset_at} {vdd} {reset_at+20p} 0)

Xbias rst_n_in por_n vd 0 cacsam_bias
* next stage: the reset synchroniser's input and its wire
Cload por_n 0 2f

.option klu
.tran 10p {stop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata bias.txt v(vd) v(por_n) v(rst_n_in)
echo cacsam_run_complete
.endc
.end
