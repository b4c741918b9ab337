* Cacsam output buffer: level restorer, tap driver and glitch-free gate

.subckt cacsam_outbuf inp inn oe tap out vdd vss

* Level restorer
* The rails swing only to vddl, so slvt inputs. The input device's threshold offset, divided
* by the rail slope, is the largest part of the buffer's delay mismatch. The restorers sit
* beside their stages to keep the rails light.
* 48 fins give 4.6 mV of input sigma. The long-gate stage hangs about 6 fF of next-stage gate
* on each rail, so the restorer's own gate is a small part of the rail load and more fins no
* longer slow the rail as much as they gain (24 fins gave 0.470 ps of buffer delay sigma at tt,
* 48 fins 0.405 ps, outbuf bench at the tracked point).
* The lvt loads are a quarter of the inputs, which keeps the trip point low on the rail edge.
Nrn_a xa inp vss vss nmos_slvt l=20n nfin=48 asej={48*ajf} adej={48*ajf} psej={48*pjf} pdej={48*pjf}
Nrn_b xb inn vss vss nmos_slvt l=20n nfin=48 asej={48*ajf} adej={48*ajf} psej={48*pjf} pdej={48*pjf}
Nrp_a xa xb vdd vdd pmos_lvt l=20n nfin=12 asej={12*ajf} adej={12*ajf} psej={12*pjf} pdej={12*pjf}
Nrp_b xb xa vdd vdd pmos_lvt l=20n nfin=12 asej={12*ajf} adej={12*ajf} psej={12*pjf} pdej={12*pjf}

* Tap driver and local clocks
* The tap carries a route and the detector, sampler and divider inputs (about 5 fF). 8/8 lvt
* drives 5 fF in 9.8 ps at tt against 16 ps for 4/4 (inverter_delay.csv), and the PMOS gets
* 16 fins because the rising edge is the one the detector and the ADC use. The NMOS is
* sized for the falling edge, which comes late out of the restorer and sets the duty cycle.
Ntn tap xa vss vss nmos_lvt l=20n nfin=14 asej={14*ajf} adej={14*ajf} psej={14*pjf} pdej={14*pjf}
Ntp tap xa vdd vdd pmos_lvt l=20n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Ncn ckb tap vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Ncp ckb tap vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* Master latch, open while ckd is high
* Keepers are 1 fin rvt at 40 nm, 18 to 25 µA against 30 to 38 µA for a 1-fin lvt pass
* device at tt (gmid.csv), so a write always wins.
Nmgn oe ckd mst vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nmgp oe ckdb mst vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nmin mstb mst vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nmip mstb mst vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nmkn mst mstb vss vss nmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nmkp mst mstb vdd vdd pmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* Slave latch, open while tap is low
* en can only move while tap is low, so the gate below never cuts a pulse. The keeper is
* clocked off while the slave is open. A static keeper fought mstb through the pass gate, and at
* ff, cold, it held slv near mid-rail for a whole low phase, so en stayed high after oe fell and
* sat near vdd/2 at the next rising tap edge.
Nsgn mstb ckb slv vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsgp mstb tap slv vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsin en slv vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsip en slv vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nskn slv en skn vss nmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nskp slv en skp vdd pmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* Gate and output driver
* The output drives 10 fF of sampling switch plus its route. 28 fins p and 24 n lvt come to
* about 7 ps there (8/8 lvt is 15.6 ps into 10 fF at tt, inverter_delay.csv), and 6 mV of
* threshold sigma keeps their share of the delay mismatch near 0.13 ps. The NAND's tap
* devices are in both output edges, so 16 fins n and 10 fins p. en is static while the
* outputs run.
Ngn1 gb tap gs vss nmos_lvt l=20n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Ngn2 gs en vss vss nmos_lvt l=20n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Ngp1 gb tap vdd vdd pmos_lvt l=20n nfin=10 asej={10*ajf} adej={10*ajf} psej={10*pjf} pdej={10*pjf}
Ngp2 gb en vdd vdd pmos_lvt l=20n nfin=6 asej={6*ajf} adej={6*ajf} psej={6*pjf} pdej={6*pjf}
Non out gb vss vss nmos_lvt l=20n nfin=24 asej={24*ajf} adej={24*ajf} psej={24*pjf} pdej={24*pjf}
Nop out gb vdd vdd pmos_lvt l=20n nfin=28 asej={28*ajf} adej={28*ajf} psej={28*pjf} pdej={28*pjf}

* Master clocks, two inverters behind ckb
* The master opens only after the slave has shut on a rising tap edge. With the master on tap and
* ckb, both latches were open until ckb fell, and with doubled wire loads at ff a new oe ran
* through both and reached en while tap was high. On the falling edge the overlap is harmless,
* because the gate holds out low while tap is low.
Ndn ckd ckb vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Ndp ckd ckb vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nen ckdb ckd vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nep ckdb ckd vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* Slave keeper clocks, on while tap is high
Nscn skn tap vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nscp skp ckb vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* Wire loads
Cw_xa xa vss {cw_local}
Cw_xb xb vss {cw_local}
Cw_ckb ckb vss {cw_local}
Cw_ckd ckd vss {cw_local}
Cw_ckdb ckdb vss {cw_local}
Cw_mst mst vss {cw_local}
Cw_mstb mstb vss {cw_local}
Cw_slv slv vss {cw_local}
Cw_en en vss {cw_local}
Cw_gs gs vss {cw_local}
Cw_gb gb vss {cw_local}
Cw_tap tap vss {cw_route}
Cw_out out vss {cw_route}
.ends cacsam_outbuf
