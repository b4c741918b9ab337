* Cacsam power-on reset

.subckt cacsam_bias rst_n_in por_n vdd vss

* Power-on delay
* 100 ns time constant behind a 100 ns supply ramp: por_n rises 47 to 96 ns after the supply
* reaches 90%, depending on the corner and the spread of R and C.
Rpor vdd rc {100k * r_spread}
Cpor rc vss {1p * c_spread}

* Schmitt trigger
* Minimum rvt devices, since speed does not matter here. The feedback pair moves the rising
* threshold to about two thirds of vdd, so a slow rc crossing gives a single clean edge.
Nsp1 sp rc vdd vdd pmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsp2 sb rc sp vdd pmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsn2 sb rc sn vss nmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsn1 sn rc vss vss nmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsfn sn sb vdd vss nmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsfp sp sb vss vdd pmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* Chip reset inverter
Nrp rstb rst_n_in vdd vdd pmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nrn rstb rst_n_in vss vss nmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* por_n is low while either sb or rstb is high
* The series PMOS pair is 2 fins to match the 1-fin NMOS pull-down into the route.
Nop1 po1 sb vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nop2 por_n rstb po1 vdd pmos_rvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Non1 por_n sb vss vss nmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Non2 por_n rstb vss vss nmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* Wire loads
Cw_rc rc vss {cw_local}
Cw_sp sp vss {cw_local}
Cw_sn sn vss {cw_local}
Cw_sb sb vss {cw_local}
Cw_rstb rstb vss {cw_local}
Cw_po1 po1 vss {cw_local}
Cw_por_n por_n vss {cw_route}
.ends cacsam_bias
