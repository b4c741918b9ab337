* Cacsam tracking DAC: two 10-bit R-2R ladders from vdd, vtrkp = code and vtrkn = its complement,
* each through a filter resistor into 1 pF, with a boost ladder and a switch for fast settling

* Ladder drivers
* Every 2R leg carries its driver's on-resistance, so the PMOS gets the NMOS's resistance
* (120 against 88 fins, the two flavours' ratio at tt) and the drivers stay near 0.3% of 2R.
.subckt cacsam_track_dac_driver a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=120 asej={120*ajf} adej={120*ajf} psej={120*pjf} pdej={120*pjf}
Nn y a vss vss nmos_lvt l=20n nfin=88 asej={88*ajf} adej={88*ajf} psej={88*pjf} pdej={88*pjf}
.ends cacsam_track_dac_driver

* Boost ladder drivers
* Four times the ladder drivers for a quarter of the resistance, so both ladders carry the same
* share of driver resistance and settle to the same level.
.subckt cacsam_track_dac_booster a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=480 asej={480*ajf} adej={480*ajf} psej={480*pjf} pdej={480*pjf}
Nn y a vss vss nmos_lvt l=20n nfin=352 asej={352*ajf} adej={352*ajf} psej={352*pjf} pdej={352*pjf}
.ends cacsam_track_dac_booster

.subckt cacsam_track_dac b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 fast vtrkp vtrkn vdd vss
.param runit = {10k*r_spread}
.param rseries = {10k*(1+0.0025)*r_spread}
.param rboost = {2.5k*r_spread}
.param rboostseries = {2.5k*(1+0.0025)*r_spread}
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
Rs0 p0 p1 {rseries}
Rs1 p1 p2 {rseries}
Rs2 p2 p3 {rseries}
Rs3 p3 p4 {rseries}
Rs4 p4 p5 {rseries}
Rs5 p5 p6 {rseries}
Rs6 p6 p7 {rseries}
Rs7 p7 p8 {rseries}
Rs8 p8 lp {rseries}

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
Rt0 n0 n1 {rseries}
Rt1 n1 n2 {rseries}
Rt2 n2 n3 {rseries}
Rt3 n3 n4 {rseries}
Rt4 n4 n5 {rseries}
Rt5 n5 n6 {rseries}
Rt6 n6 n7 {rseries}
Rt7 n7 n8 {rseries}
Rt8 n8 ln {rseries}

* filters
Rfp lp vtrkp {rfilter}
Rfn ln vtrkn {rfilter}
Cfp vtrkp vss {1p*c_spread}
Cfn vtrkn vss {1p*c_spread}

* fast control
Nfan fastb fast vss vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nfap fastb fast vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nsup fasts fastb vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Rsdn fasts vss {400k*r_spread}
Csn fasts vss {20f*c_spread}
Nsdn fastsb fast vss vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Rsup fastsb vdd {400k*r_spread}
Csp fastsb vss {20f*c_spread}
Rdly fastb dly {150k*r_spread}
Cdly dly vss {100f*c_spread}
Ndan dlyb dly vss vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Ndap dlyb dly vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
* enb = nor(fast, fast delayed)
Nen1 enb fast vss vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nen2 enb dlyb vss vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nep1 enx fast vdd vdd pmos_lvt l=20n nfin=8 asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf}
Nep2 enb dlyb enx vdd pmos_lvt l=20n nfin=8 asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf}
Neon en enb vss vss nmos_lvt l=20n nfin=8 asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf}
Neop en enb vdd vdd pmos_lvt l=20n nfin=8 asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf}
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

* Boost gating: the vtrkp boost legs carry y and en, and the vtrkn boost legs their inverse
Nga0n ga0 y0 gas0 vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngb0n gas0 hen vss vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nga0p ga0 y0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngb0p ga0 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nga1n ga1 y1 gas1 vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngb1n gas1 hen vss vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nga1p ga1 y1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngb1p ga1 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nga2n ga2 y2 gas2 vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngb2n gas2 hen vss vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nga2p ga2 y2 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngb2p ga2 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nga3n ga3 y3 gas3 vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngb3n gas3 hen vss vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nga3p ga3 y3 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngb3p ga3 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nga4n ga4 y4 gas4 vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngb4n gas4 hen vss vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nga4p ga4 y4 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngb4p ga4 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nga5n ga5 y5 gas5 vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngb5n gas5 hen vss vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nga5p ga5 y5 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngb5p ga5 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nga6n ga6 y6 gas6 vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngb6n gas6 hen vss vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nga6p ga6 y6 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngb6p ga6 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nga7n ga7 y7 gas7 vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngb7n gas7 hen vss vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nga7p ga7 y7 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngb7p ga7 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nga8n ga8 y8 gas8 vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngb8n gas8 hen vss vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nga8p ga8 y8 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngb8p ga8 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nga9n ga9 y9 gas9 vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngb9n gas9 hen vss vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nga9p ga9 y9 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ngb9p ga9 hen vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Xbp0 ga0 bp0 vdd vss cacsam_track_dac_booster
Xbn0 bp0 bn0 vdd vss cacsam_track_dac_booster
Xbp1 ga1 bp1 vdd vss cacsam_track_dac_booster
Xbn1 bp1 bn1 vdd vss cacsam_track_dac_booster
Xbp2 ga2 bp2 vdd vss cacsam_track_dac_booster
Xbn2 bp2 bn2 vdd vss cacsam_track_dac_booster
Xbp3 ga3 bp3 vdd vss cacsam_track_dac_booster
Xbn3 bp3 bn3 vdd vss cacsam_track_dac_booster
Xbp4 ga4 bp4 vdd vss cacsam_track_dac_booster
Xbn4 bp4 bn4 vdd vss cacsam_track_dac_booster
Xbp5 ga5 bp5 vdd vss cacsam_track_dac_booster
Xbn5 bp5 bn5 vdd vss cacsam_track_dac_booster
Xbp6 ga6 bp6 vdd vss cacsam_track_dac_booster
Xbn6 bp6 bn6 vdd vss cacsam_track_dac_booster
Xbp7 ga7 bp7 vdd vss cacsam_track_dac_booster
Xbn7 bp7 bn7 vdd vss cacsam_track_dac_booster
Xbp8 ga8 bp8 vdd vss cacsam_track_dac_booster
Xbn8 bp8 bn8 vdd vss cacsam_track_dac_booster
Xbp9 ga9 bp9 vdd vss cacsam_track_dac_booster
Xbn9 bp9 bn9 vdd vss cacsam_track_dac_booster
Xbtp vdd btp vdd vss cacsam_track_dac_booster
Xbtn hen btn vdd vss cacsam_track_dac_booster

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

* switches
Nswpn lp fasts vtrkp vss nmos_lvt l=20n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Nswpp lp fastsb vtrkp vdd pmos_lvt l=20n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Nswnn ln fasts vtrkn vss nmos_lvt l=20n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Nswnp ln fastsb vtrkn vdd pmos_lvt l=20n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Nbspn hp en lp vss nmos_sram l=20n nfin=100 asej={100*ajf} adej={100*ajf} psej={100*pjf} pdej={100*pjf}
Nbspp hp enb lp vdd pmos_sram l=20n nfin=100 asej={100*ajf} adej={100*ajf} psej={100*pjf} pdej={100*pjf}
Nbsnn hn en ln vss nmos_sram l=20n nfin=100 asej={100*ajf} adej={100*ajf} psej={100*pjf} pdej={100*pjf}
Nbsnp hn enb ln vdd pmos_sram l=20n nfin=100 asej={100*ajf} adej={100*ajf} psej={100*pjf} pdej={100*pjf}

* wire loads
Cw_x0 x0 vss {cw_local}
Cw_y0 y0 vss {cw_local}
Cw_ga0 ga0 vss {cw_local}
Cw_gas0 gas0 vss {cw_local}
Cw_bp0 bp0 vss {cw_local}
Cw_bn0 bn0 vss {cw_local}
Cw_x1 x1 vss {cw_local}
Cw_y1 y1 vss {cw_local}
Cw_ga1 ga1 vss {cw_local}
Cw_gas1 gas1 vss {cw_local}
Cw_bp1 bp1 vss {cw_local}
Cw_bn1 bn1 vss {cw_local}
Cw_x2 x2 vss {cw_local}
Cw_y2 y2 vss {cw_local}
Cw_ga2 ga2 vss {cw_local}
Cw_gas2 gas2 vss {cw_local}
Cw_bp2 bp2 vss {cw_local}
Cw_bn2 bn2 vss {cw_local}
Cw_x3 x3 vss {cw_local}
Cw_y3 y3 vss {cw_local}
Cw_ga3 ga3 vss {cw_local}
Cw_gas3 gas3 vss {cw_local}
Cw_bp3 bp3 vss {cw_local}
Cw_bn3 bn3 vss {cw_local}
Cw_x4 x4 vss {cw_local}
Cw_y4 y4 vss {cw_local}
Cw_ga4 ga4 vss {cw_local}
Cw_gas4 gas4 vss {cw_local}
Cw_bp4 bp4 vss {cw_local}
Cw_bn4 bn4 vss {cw_local}
Cw_x5 x5 vss {cw_local}
Cw_y5 y5 vss {cw_local}
Cw_ga5 ga5 vss {cw_local}
Cw_gas5 gas5 vss {cw_local}
Cw_bp5 bp5 vss {cw_local}
Cw_bn5 bn5 vss {cw_local}
Cw_x6 x6 vss {cw_local}
Cw_y6 y6 vss {cw_local}
Cw_ga6 ga6 vss {cw_local}
Cw_gas6 gas6 vss {cw_local}
Cw_bp6 bp6 vss {cw_local}
Cw_bn6 bn6 vss {cw_local}
Cw_x7 x7 vss {cw_local}
Cw_y7 y7 vss {cw_local}
Cw_ga7 ga7 vss {cw_local}
Cw_gas7 gas7 vss {cw_local}
Cw_bp7 bp7 vss {cw_local}
Cw_bn7 bn7 vss {cw_local}
Cw_x8 x8 vss {cw_local}
Cw_y8 y8 vss {cw_local}
Cw_ga8 ga8 vss {cw_local}
Cw_gas8 gas8 vss {cw_local}
Cw_bp8 bp8 vss {cw_local}
Cw_bn8 bn8 vss {cw_local}
Cw_x9 x9 vss {cw_local}
Cw_y9 y9 vss {cw_local}
Cw_ga9 ga9 vss {cw_local}
Cw_gas9 gas9 vss {cw_local}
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
Cw_lp lp vss {cw_local}
Cw_ln ln vss {cw_local}
Cw_hp hp vss {cw_local}
Cw_hn hn vss {cw_local}
Cw_fastb fastb vss {cw_local}
Cw_fasts fasts vss {cw_local}
Cw_fastsb fastsb vss {cw_local}
Cw_dly dly vss {cw_local}
Cw_dlyb dlyb vss {cw_local}
Cw_en en vss {cw_local}
Cw_enb enb vss {cw_local}
Cw_enx enx vss {cw_local}
Cw_dly2 dly2 vss {cw_local}
Cw_dly2b dly2b vss {cw_local}
Cw_hen hen vss {cw_local}
Cw_henb henb vss {cw_local}
Cw_henx henx vss {cw_local}
Cw_vtrkp vtrkp vss {cw_route}
Cw_vtrkn vtrkn vss {cw_route}

.ends cacsam_track_dac
