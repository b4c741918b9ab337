* Cacsam tracking DAC: two 10-bit R-2R ladders for vtrkp and vtrkn, with a fast settling path

* Ladder drivers
* Every 2R leg carries its driver's on-resistance, so the PMOS matches the NMOS at tt (92 and 68
* fins, 77 Ohm each) and both stay near 0.3% of 2R. With 8 equal fins the PMOS was the weaker,
* and the middle carry stepped back by 0.1 to 0.6 LSB with no mismatch at all.
.subckt cacsam_track_dac_driver a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=92 asej={92*ajf} adej={92*ajf} psej={92*pjf} pdej={92*pjf}
Nn y a vss vss nmos_lvt l=20n nfin=68 asej={68*ajf} adej={68*ajf} psej={68*pjf} pdej={68*pjf}
.ends cacsam_track_dac_driver

* Boost ladder drivers
* The ladder's fins scaled by 13/1.1, so each leg carries the ladder's share of driver
* resistance and the boost ladder settles to the ladder's own level
.subckt cacsam_track_dac_booster a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=1088 asej={1088*ajf} adej={1088*ajf} psej={1088*pjf} pdej={1088*pjf}
Nn y a vss vss nmos_lvt l=20n nfin=804 asej={804*ajf} adej={804*ajf} psej={804*pjf} pdej={804*pjf}
.ends cacsam_track_dac_booster

.subckt cacsam_track_dac b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 fast vtrkp vtrkn vdd vss
* A pair of R-2R ladders from the rails draws most at alternating bits (341 and 682), so the
* unit is 13 kOhm for under 100 uW there; 10 kOhm drew 114 uW.
.param runit = {13k*r_spread}
* The series units carry a quarter of a percent more to make up for the legs' driver resistance.
* That is a little short of what tt needs, so the major carries step by 0.6 to 1.0 LSB at the
* corners and never by more than a code, with some way left before any steps back.
.param rseries = {13k*(1+0.0025)*r_spread}
* Boost ladder, on only while fast is high. With the ladder and the switch beside it, 1.1 kOhm
* gives a fast time constant of 4.5 ns at ss into 2.8 pF and the element, where 1.25 kOhm gave
* 5.0 ns and a full-scale step took 36 of its 40 ns. It draws about twelve times the ladder's
* power, only in the gated states.
.param rboost = {1.1k*r_spread}
.param rboostseries = {1.1k*(1+0.0025)*r_spread}

* Bit drivers, x to the vtrkn ladder and y to the vtrkp ladder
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
Rp9 vtrkp y9 {2*runit}
Rs0 p0 p1 {rseries}
Rs1 p1 p2 {rseries}
Rs2 p2 p3 {rseries}
Rs3 p3 p4 {rseries}
Rs4 p4 p5 {rseries}
Rs5 p5 p6 {rseries}
Rs6 p6 p7 {rseries}
Rs7 p7 p8 {rseries}
Rs8 p8 vtrkp {rseries}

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
Rn9 vtrkn x9 {2*runit}
Rt0 n0 n1 {rseries}
Rt1 n1 n2 {rseries}
Rt2 n2 n3 {rseries}
Rt3 n3 n4 {rseries}
Rt4 n4 n5 {rseries}
Rt5 n5 n6 {rseries}
Rt6 n6 n7 {rseries}
Rt7 n7 n8 {rseries}
Rt8 n8 vtrkn {rseries}

* Output capacitors
* The ladders drive vtrkp and vtrkn with no filter resistor, so the element's DC current sees
* only the ladder's 13 kOhm. 2.8 pF gives a slow time constant of 35.5 ns at ff with the element
* at code 512 and 28 ns with no element at all, so it stays near or above the 30 ns that the
* carry study asks for wherever the element sits.
Cfp vtrkp vss {2.8p*c_spread}
Cfn vtrkn vss {2.8p*c_spread}

* Fast control
* en follows fast at once and opens the boost switches as fast falls. hen lets the boost legs
* go after 20 kOhm into 100 fF, about 1.4 ns later, so the falling legs do not pull the outputs
* through a switch still half on. 16-fin inverters drive the 200-fin switch gates, 2-fin ones
* only square the RC, and the NOR of 4 and 8 fins drives one inverter.
Nfan enb fast vss vss nmos_lvt l=20n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Nfap enb fast vdd vdd pmos_lvt l=20n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Neon en enb vss vss nmos_lvt l=20n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Neop en enb vdd vdd pmos_lvt l=20n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Rdly2 enb dly2 {20k*r_spread}
Cdly2 dly2 vss {100f*c_spread}
Ndbn dly2b dly2 vss vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Ndbp dly2b dly2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nhe1 henb en vss vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nhe2 henb dly2b vss vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nhp1 henx en vdd vdd pmos_lvt l=20n nfin=8 asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf}
Nhp2 henb dly2b henx vdd pmos_lvt l=20n nfin=8 asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf}
Nhon hen henb vss vss nmos_lvt l=20n nfin=8 asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf}
Nhop hen henb vdd vdd pmos_lvt l=20n nfin=8 asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf}

* Boost gating
* A NAND of each bit line with hen, the NMOS of each side on one shared foot. A disabled boost
* ladder has every leg low, so it draws nothing and each boost switch sees its output across an
* NMOS at zero gate voltage. Legs held high left that to the sram PMOS, whose 12 nA at ss moved
* vtrkn by 0.13 mV between the modes. 4-fin NANDs charge a boost driver's 110 fF of gate in a
* few tenths of a nanosecond, short beside the fast path's 4.5 ns, and a 16-fin foot serves ten
* of them.
Ngpu0 gp0 y0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpe0 gp0 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpd0 gp0 y0 footp vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpu1 gp1 y1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpe1 gp1 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpd1 gp1 y1 footp vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpu2 gp2 y2 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpe2 gp2 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpd2 gp2 y2 footp vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpu3 gp3 y3 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpe3 gp3 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpd3 gp3 y3 footp vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpu4 gp4 y4 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpe4 gp4 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpd4 gp4 y4 footp vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpu5 gp5 y5 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpe5 gp5 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpd5 gp5 y5 footp vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpu6 gp6 y6 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpe6 gp6 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpd6 gp6 y6 footp vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpu7 gp7 y7 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpe7 gp7 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpd7 gp7 y7 footp vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpu8 gp8 y8 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpe8 gp8 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpd8 gp8 y8 footp vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpu9 gp9 y9 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpe9 gp9 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngpd9 gp9 y9 footp vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nfootp footp hen vss vss nmos_lvt l=20n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Ngnu0 gn0 x0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngne0 gn0 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngnd0 gn0 x0 footn vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngnu1 gn1 x1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngne1 gn1 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngnd1 gn1 x1 footn vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngnu2 gn2 x2 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngne2 gn2 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngnd2 gn2 x2 footn vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngnu3 gn3 x3 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngne3 gn3 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngnd3 gn3 x3 footn vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngnu4 gn4 x4 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngne4 gn4 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngnd4 gn4 x4 footn vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngnu5 gn5 x5 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngne5 gn5 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngnd5 gn5 x5 footn vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngnu6 gn6 x6 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngne6 gn6 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngnd6 gn6 x6 footn vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngnu7 gn7 x7 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngne7 gn7 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngnd7 gn7 x7 footn vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngnu8 gn8 x8 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngne8 gn8 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngnd8 gn8 x8 footn vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngnu9 gn9 x9 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngne9 gn9 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngnd9 gn9 x9 footn vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nfootn footn hen vss vss nmos_lvt l=20n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Xbp0 gp0 bp0 vdd vss cacsam_track_dac_booster
Xbn0 gn0 bn0 vdd vss cacsam_track_dac_booster
Xbp1 gp1 bp1 vdd vss cacsam_track_dac_booster
Xbn1 gn1 bn1 vdd vss cacsam_track_dac_booster
Xbp2 gp2 bp2 vdd vss cacsam_track_dac_booster
Xbn2 gn2 bn2 vdd vss cacsam_track_dac_booster
Xbp3 gp3 bp3 vdd vss cacsam_track_dac_booster
Xbn3 gn3 bn3 vdd vss cacsam_track_dac_booster
Xbp4 gp4 bp4 vdd vss cacsam_track_dac_booster
Xbn4 gn4 bn4 vdd vss cacsam_track_dac_booster
Xbp5 gp5 bp5 vdd vss cacsam_track_dac_booster
Xbn5 gn5 bn5 vdd vss cacsam_track_dac_booster
Xbp6 gp6 bp6 vdd vss cacsam_track_dac_booster
Xbn6 gn6 bn6 vdd vss cacsam_track_dac_booster
Xbp7 gp7 bp7 vdd vss cacsam_track_dac_booster
Xbn7 gn7 bn7 vdd vss cacsam_track_dac_booster
Xbp8 gp8 bp8 vdd vss cacsam_track_dac_booster
Xbn8 gn8 bn8 vdd vss cacsam_track_dac_booster
Xbp9 gp9 bp9 vdd vss cacsam_track_dac_booster
Xbn9 gn9 bn9 vdd vss cacsam_track_dac_booster
Xbtp vdd btp vdd vss cacsam_track_dac_booster
Xbtn vdd btn vdd vss cacsam_track_dac_booster

* vtrkp boost ladder
Rqt q0 btp {2*rboost}
Rql0 q0 bp0 {2*rboost}
Rql1 q1 bp1 {2*rboost}
Rql2 q2 bp2 {2*rboost}
Rql3 q3 bp3 {2*rboost}
Rql4 q4 bp4 {2*rboost}
Rql5 q5 bp5 {2*rboost}
Rql6 q6 bp6 {2*rboost}
Rql7 q7 bp7 {2*rboost}
Rql8 q8 bp8 {2*rboost}
Rql9 hp bp9 {2*rboost}
Rqs0 q0 q1 {rboostseries}
Rqs1 q1 q2 {rboostseries}
Rqs2 q2 q3 {rboostseries}
Rqs3 q3 q4 {rboostseries}
Rqs4 q4 q5 {rboostseries}
Rqs5 q5 q6 {rboostseries}
Rqs6 q6 q7 {rboostseries}
Rqs7 q7 q8 {rboostseries}
Rqs8 q8 hp {rboostseries}

* vtrkn boost ladder
Rmt m0 btn {2*rboost}
Rml0 m0 bn0 {2*rboost}
Rml1 m1 bn1 {2*rboost}
Rml2 m2 bn2 {2*rboost}
Rml3 m3 bn3 {2*rboost}
Rml4 m4 bn4 {2*rboost}
Rml5 m5 bn5 {2*rboost}
Rml6 m6 bn6 {2*rboost}
Rml7 m7 bn7 {2*rboost}
Rml8 m8 bn8 {2*rboost}
Rml9 hn bn9 {2*rboost}
Rms0 m0 m1 {rboostseries}
Rms1 m1 m2 {rboostseries}
Rms2 m2 m3 {rboostseries}
Rms3 m3 m4 {rboostseries}
Rms4 m4 m5 {rboostseries}
Rms5 m5 m6 {rboostseries}
Rms6 m6 m7 {rboostseries}
Rms7 m7 m8 {rboostseries}
Rms8 m8 hn {rboostseries}

* Boost switches
* sram flavour for their leakage into the outputs, and 200 fins for about 0.26 kOhm at ss
* mid-rail. 400 fins took the fast time constant at ss only from 5.00 to 4.94 ns, and their
* leakage at 105 C doubled the complement error there to 0.93 mV.
Nbspn hp en vtrkp vss nmos_sram l=20n nfin=200 asej={200*ajf} adej={200*ajf} psej={200*pjf} pdej={200*pjf}
Nbspp hp enb vtrkp vdd pmos_sram l=20n nfin=200 asej={200*ajf} adej={200*ajf} psej={200*pjf} pdej={200*pjf}
Nbsnn hn en vtrkn vss nmos_sram l=20n nfin=200 asej={200*ajf} adej={200*ajf} psej={200*pjf} pdej={200*pjf}
Nbsnp hn enb vtrkn vdd pmos_sram l=20n nfin=200 asej={200*ajf} adej={200*ajf} psej={200*pjf} pdej={200*pjf}

* Wire loads
Cw_x0 x0 vss {cw_local}
Cw_y0 y0 vss {cw_local}
Cw_gp0 gp0 vss {cw_local}
Cw_gn0 gn0 vss {cw_local}
Cw_bp0 bp0 vss {cw_local}
Cw_bn0 bn0 vss {cw_local}
Cw_x1 x1 vss {cw_local}
Cw_y1 y1 vss {cw_local}
Cw_gp1 gp1 vss {cw_local}
Cw_gn1 gn1 vss {cw_local}
Cw_bp1 bp1 vss {cw_local}
Cw_bn1 bn1 vss {cw_local}
Cw_x2 x2 vss {cw_local}
Cw_y2 y2 vss {cw_local}
Cw_gp2 gp2 vss {cw_local}
Cw_gn2 gn2 vss {cw_local}
Cw_bp2 bp2 vss {cw_local}
Cw_bn2 bn2 vss {cw_local}
Cw_x3 x3 vss {cw_local}
Cw_y3 y3 vss {cw_local}
Cw_gp3 gp3 vss {cw_local}
Cw_gn3 gn3 vss {cw_local}
Cw_bp3 bp3 vss {cw_local}
Cw_bn3 bn3 vss {cw_local}
Cw_x4 x4 vss {cw_local}
Cw_y4 y4 vss {cw_local}
Cw_gp4 gp4 vss {cw_local}
Cw_gn4 gn4 vss {cw_local}
Cw_bp4 bp4 vss {cw_local}
Cw_bn4 bn4 vss {cw_local}
Cw_x5 x5 vss {cw_local}
Cw_y5 y5 vss {cw_local}
Cw_gp5 gp5 vss {cw_local}
Cw_gn5 gn5 vss {cw_local}
Cw_bp5 bp5 vss {cw_local}
Cw_bn5 bn5 vss {cw_local}
Cw_x6 x6 vss {cw_local}
Cw_y6 y6 vss {cw_local}
Cw_gp6 gp6 vss {cw_local}
Cw_gn6 gn6 vss {cw_local}
Cw_bp6 bp6 vss {cw_local}
Cw_bn6 bn6 vss {cw_local}
Cw_x7 x7 vss {cw_local}
Cw_y7 y7 vss {cw_local}
Cw_gp7 gp7 vss {cw_local}
Cw_gn7 gn7 vss {cw_local}
Cw_bp7 bp7 vss {cw_local}
Cw_bn7 bn7 vss {cw_local}
Cw_x8 x8 vss {cw_local}
Cw_y8 y8 vss {cw_local}
Cw_gp8 gp8 vss {cw_local}
Cw_gn8 gn8 vss {cw_local}
Cw_bp8 bp8 vss {cw_local}
Cw_bn8 bn8 vss {cw_local}
Cw_x9 x9 vss {cw_local}
Cw_y9 y9 vss {cw_local}
Cw_gp9 gp9 vss {cw_local}
Cw_gn9 gn9 vss {cw_local}
Cw_bp9 bp9 vss {cw_local}
Cw_bn9 bn9 vss {cw_local}
Cw_p0 p0 vss {cw_local}
Cw_n0 n0 vss {cw_local}
Cw_q0 q0 vss {cw_local}
Cw_m0 m0 vss {cw_local}
Cw_p1 p1 vss {cw_local}
Cw_n1 n1 vss {cw_local}
Cw_q1 q1 vss {cw_local}
Cw_m1 m1 vss {cw_local}
Cw_p2 p2 vss {cw_local}
Cw_n2 n2 vss {cw_local}
Cw_q2 q2 vss {cw_local}
Cw_m2 m2 vss {cw_local}
Cw_p3 p3 vss {cw_local}
Cw_n3 n3 vss {cw_local}
Cw_q3 q3 vss {cw_local}
Cw_m3 m3 vss {cw_local}
Cw_p4 p4 vss {cw_local}
Cw_n4 n4 vss {cw_local}
Cw_q4 q4 vss {cw_local}
Cw_m4 m4 vss {cw_local}
Cw_p5 p5 vss {cw_local}
Cw_n5 n5 vss {cw_local}
Cw_q5 q5 vss {cw_local}
Cw_m5 m5 vss {cw_local}
Cw_p6 p6 vss {cw_local}
Cw_n6 n6 vss {cw_local}
Cw_q6 q6 vss {cw_local}
Cw_m6 m6 vss {cw_local}
Cw_p7 p7 vss {cw_local}
Cw_n7 n7 vss {cw_local}
Cw_q7 q7 vss {cw_local}
Cw_m7 m7 vss {cw_local}
Cw_p8 p8 vss {cw_local}
Cw_n8 n8 vss {cw_local}
Cw_q8 q8 vss {cw_local}
Cw_m8 m8 vss {cw_local}
Cw_tp tp vss {cw_local}
Cw_tn tn vss {cw_local}
Cw_btp btp vss {cw_local}
Cw_btn btn vss {cw_local}
Cw_hp hp vss {cw_local}
Cw_hn hn vss {cw_local}
Cw_en en vss {cw_local}
Cw_enb enb vss {cw_local}
Cw_dly2 dly2 vss {cw_local}
Cw_dly2b dly2b vss {cw_local}
Cw_hen hen vss {cw_local}
Cw_henb henb vss {cw_local}
Cw_henx henx vss {cw_local}
Cw_footp footp vss {cw_local}
Cw_footn footn vss {cw_local}
Cw_vtrkp vtrkp vss {cw_route}
Cw_vtrkn vtrkn vss {cw_route}

.ends cacsam_track_dac
