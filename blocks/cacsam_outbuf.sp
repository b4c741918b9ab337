* Cacsam output buffer: level restorer, tap driver and glitch-free gate

.subckt cacsam_outbuf inp inn oe tap out vdd vss

* level restorer
Nrn_a xa inp vss vss nmos_slvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nrn_b xb inn vss vss nmos_slvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nrp_a xa xb vdd vdd pmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nrp_b xb xa vdd vdd pmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* tap driver and local clocks
Ntn tap xa vss vss nmos_lvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Ntp tap xa vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Ncn ckb tap vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Ncp ckb tap vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* master latch, open while tap is high
Nmgn oe tap mst vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nmgp oe ckb mst vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nmin mstb mst vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nmip mstb mst vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nmkn mst mstb vss vss nmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nmkp mst mstb vdd vdd pmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* slave latch, open while tap is low
Nsgn mstb ckb slv vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsgp mstb tap slv vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsin en slv vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsip en slv vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nskn slv en vss vss nmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nskp slv en vdd vdd pmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* gate and output driver
Ngn1 gb tap gs vss nmos_lvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Ngn2 gs en vss vss nmos_lvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Ngp1 gb tap vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Ngp2 gb en vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Non out gb vss vss nmos_lvt l=20n nfin=6 asej={6*ajf} adej={6*ajf} psej={6*pjf} pdej={6*pjf}
Nop out gb vdd vdd pmos_lvt l=20n nfin=6 asej={6*ajf} adej={6*ajf} psej={6*pjf} pdej={6*pjf}

* wire loads
Cw_xa xa vss {cw_local}
Cw_xb xb vss {cw_local}
Cw_ckb ckb vss {cw_local}
Cw_mst mst vss {cw_local}
Cw_mstb mstb vss {cw_local}
Cw_slv slv vss {cw_local}
Cw_en en vss {cw_local}
Cw_gs gs vss {cw_local}
Cw_gb gb vss {cw_local}
Cw_tap tap vss {cw_route}
Cw_out out vss {cw_route}
.ends cacsam_outbuf
