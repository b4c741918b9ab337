* Cacsam output buffer: level restorer, tap driver and glitch-free gate

.subckt cacsam_outbuf inp inn oe tap out vdd vss

* Level restorer
* The tap rails swing only to vddl (down to about 0.45 V), so slvt inputs: 16 µA a fin at
* 0.45 V at ss against 19 µA for the lvt load at full gate drive (gmid.csv). Eight fins keep
* the threshold sigma at 11 mV for 0.45 fF of tap load. The input term still dominates the
* delay mismatch, because the tap edge is slow at high coarse codes.
Nrn_a xa inp vss vss nmos_slvt l=20n nfin=8 asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf}
Nrn_b xb inn vss vss nmos_slvt l=20n nfin=8 asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf}
Nrp_a xa xb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nrp_b xb xa vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}

* Tap driver and local clocks
* The tap carries a route and three block inputs (about 5 fF): 4 fins lvt, 16 ps into 5 fF
* at tt and 25 ps at ss (inverter_delay.csv). The PMOS is the larger one because the rising
* edge is the one the detector and the ADC use.
Ntn tap xa vss vss nmos_lvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Ntp tap xa vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ncn ckb tap vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Ncp ckb tap vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* Master latch, open while tap is high
* Keepers are 1 fin rvt at 40 nm, 18 to 25 µA against 30 to 38 µA for a 1-fin lvt pass
* device at tt (gmid.csv), so a write always wins.
Nmgn oe tap mst vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nmgp oe ckb mst vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nmin mstb mst vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nmip mstb mst vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nmkn mst mstb vss vss nmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nmkp mst mstb vdd vdd pmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* Slave latch, open while tap is low
* en can only move while tap is low, so the gate below never cuts a pulse. ckb lags tap by one
* small inverter, which keeps the overlap of the two latches far shorter than the path from oe
* through both of them.
Nsgn mstb ckb slv vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsgp mstb tap slv vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsin en slv vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsip en slv vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nskn slv en vss vss nmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nskp slv en vdd vdd pmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* Gate and output driver
* The output drives 10 fF of sampling switch plus its route: 8 fins lvt, 16 ps into 10 fF at
* tt and 24 ps at ss (inverter_delay.csv). The NAND stack is 3 fins to drive those 14 gate fins.
Ngn1 gb tap gs vss nmos_lvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Ngn2 gs en vss vss nmos_lvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Ngp1 gb tap vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Ngp2 gb en vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Non out gb vss vss nmos_lvt l=20n nfin=6 asej={6*ajf} adej={6*ajf} psej={6*pjf} pdej={6*pjf}
Nop out gb vdd vdd pmos_lvt l=20n nfin=8 asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf}

* Wire loads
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
