* Cacsam tracking DAC: two 10-bit R-2R ladders from vdd, vtrkp = code and vtrkn = its complement,
* each through a filter resistor into 1 pF, with a switch across the filter resistor for fast settling

* One inverter a ladder leg. The legs see their driver's on-resistance in series with 2R, so the
* ladders' terminations get a driver of their own, held low, to keep every leg the same.
.subckt cacsam_track_dac_driver a y vdd vss
* Ten times the fins of the 100 kOhm ladder's drivers, for a ladder of a tenth the resistance
Np y a vdd vdd pmos_lvt l=20n nfin=80 asej={80*ajf} adej={80*ajf} psej={80*pjf} pdej={80*pjf}
Nn y a vss vss nmos_lvt l=20n nfin=80 asej={80*ajf} adej={80*ajf} psej={80*pjf} pdej={80*pjf}
.ends cacsam_track_dac_driver

.subckt cacsam_track_dac b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 fast vtrkp vtrkn vdd vss
* The ladder and the filter resistor together set the slow time constant, about 137 ns with the
* line's element on 1 pF. The fast path shorts the filter resistor only, so both paths settle to
* the same level and a release moves nothing but the switch's own charge.
.param runit = {10k*r_spread}
.param rfilter = {90k*r_spread}

* Bit drivers: x carries the inverted bit to the vtrkn ladder, y the bit to the vtrkp ladder
Xx0 b0 x0 vdd vss cacsam_track_dac_driver
Xy0 x0 y0 vdd vss cacsam_track_dac_driver
Xx1 b1 x1 vdd vss cacsam_track_dac_driver
Xy1 x1 y1 vdd vss cacsam_track_dac_driver
Xx2 b2 x2 vdd vss cacsam_track_dac_driver
Xy2 x2 y2 vdd vss cacsam_track_dac_driver
Xx3 b3 x3 vdd vss cacsam_track_dac_driver
Xy3 x3 y3 vdd vss cacsam_track_dac_driver
Xx4 b4 x4 vdd vss cacsam_track_dac_driver
Xy4 x4 y4 vdd vss cacsam_track_dac_driver
Xx5 b5 x5 vdd vss cacsam_track_dac_driver
Xy5 x5 y5 vdd vss cacsam_track_dac_driver
Xx6 b6 x6 vdd vss cacsam_track_dac_driver
Xy6 x6 y6 vdd vss cacsam_track_dac_driver
Xx7 b7 x7 vdd vss cacsam_track_dac_driver
Xy7 x7 y7 vdd vss cacsam_track_dac_driver
Xx8 b8 x8 vdd vss cacsam_track_dac_driver
Xy8 x8 y8 vdd vss cacsam_track_dac_driver
Xx9 b9 x9 vdd vss cacsam_track_dac_driver
Xy9 x9 y9 vdd vss cacsam_track_dac_driver
Xtp vdd tp vdd vss cacsam_track_dac_driver
Xtn vdd tn vdd vss cacsam_track_dac_driver

* vtrkp ladder
Rpt p0 tp {2*runit}
Rp0 p0 y0 {2*runit}
Rp1 p1 y1 {2*runit}
Rp2 p2 y2 {2*runit}
Rp3 p3 y3 {2*runit}
Rp4 p4 y4 {2*runit}
Rp5 p5 y5 {2*runit}
Rp6 p6 y6 {2*runit}
Rp7 p7 y7 {2*runit}
Rp8 p8 y8 {2*runit}
Rp9 lp y9 {2*runit}
Rs0 p0 p1 {runit}
Rs1 p1 p2 {runit}
Rs2 p2 p3 {runit}
Rs3 p3 p4 {runit}
Rs4 p4 p5 {runit}
Rs5 p5 p6 {runit}
Rs6 p6 p7 {runit}
Rs7 p7 p8 {runit}
Rs8 p8 lp {runit}

* vtrkn ladder
Rnt n0 tn {2*runit}
Rn0 n0 x0 {2*runit}
Rn1 n1 x1 {2*runit}
Rn2 n2 x2 {2*runit}
Rn3 n3 x3 {2*runit}
Rn4 n4 x4 {2*runit}
Rn5 n5 x5 {2*runit}
Rn6 n6 x6 {2*runit}
Rn7 n7 x7 {2*runit}
Rn8 n8 x8 {2*runit}
Rn9 ln x9 {2*runit}
Rt0 n0 n1 {runit}
Rt1 n1 n2 {runit}
Rt2 n2 n3 {runit}
Rt3 n3 n4 {runit}
Rt4 n4 n5 {runit}
Rt5 n5 n6 {runit}
Rt6 n6 n7 {runit}
Rt7 n7 n8 {runit}
Rt8 n8 ln {runit}

* filters
Rfp lp vtrkp {rfilter}
Rfn ln vtrkn {rfilter}
Cfp vtrkp vss {1p*c_spread}
Cfn vtrkn vss {1p*c_spread}

* fast path, closed while fast is high
Nfin fastb fast vss vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nfip fastb fast vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nswpn lp fast vtrkp vss nmos_lvt l=20n nfin=8 asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf}
Nswpp lp fastb vtrkp vdd pmos_lvt l=20n nfin=8 asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf}
Nswnn ln fast vtrkn vss nmos_lvt l=20n nfin=8 asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf}
Nswnp ln fastb vtrkn vdd pmos_lvt l=20n nfin=8 asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf}

* wire loads
Cw_lp lp vss {cw_local}
Cw_ln ln vss {cw_local}
Cw_vtrkp vtrkp vss {cw_route}
Cw_vtrkn vtrkn vss {cw_route}
Cw_fastb fastb vss {cw_local}

.ends cacsam_track_dac
