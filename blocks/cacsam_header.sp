* Cacsam line header: segmented PMOS from vdd to vddl, with the vddl decoupling

.subckt cacsam_header m1 m2 m3 m4 m5 m6 m7 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vddl vdd vss

* Always-on section
* 256 fins against 508 switched ones: fine code 127 leaves a third of the code-0 conductance,
* which the slow corner needs for three coarse steps of fine range
Non vddl vss vdd vdd pmos_rvt l=76n nfin=256 asej={256*ajf} adej={256*ajf} psej={256*pjf} pdej={256*pjf}

* Segments of sixteen units, a unit being 4 fins
* rvt at 76 nm: 34.0 uS a fin at ss and 107 uS at ff with 50 mV across it (own DC run,
* gmid.csv has no 76 nm rows). Every fin count is four times that of the 3-fin stage's header.
* The gates went from 64 to 76 nm, 0.88 of the conductance, when the long-gate stage cut the
* line's current at the lock codes by about as much. At 64 nm the fine range at ss fell to
* 2.85 coarse steps.
Nm1 vddl m1 vdd vdd pmos_rvt l=76n nfin=64 asej={64*ajf} adej={64*ajf} psej={64*pjf} pdej={64*pjf}
Nm2 vddl m2 vdd vdd pmos_rvt l=76n nfin=64 asej={64*ajf} adej={64*ajf} psej={64*pjf} pdej={64*pjf}
Nm3 vddl m3 vdd vdd pmos_rvt l=76n nfin=64 asej={64*ajf} adej={64*ajf} psej={64*pjf} pdej={64*pjf}
Nm4 vddl m4 vdd vdd pmos_rvt l=76n nfin=64 asej={64*ajf} adej={64*ajf} psej={64*pjf} pdej={64*pjf}
Nm5 vddl m5 vdd vdd pmos_rvt l=76n nfin=64 asej={64*ajf} adej={64*ajf} psej={64*pjf} pdej={64*pjf}
Nm6 vddl m6 vdd vdd pmos_rvt l=76n nfin=64 asej={64*ajf} adej={64*ajf} psej={64*pjf} pdej={64*pjf}
Nm7 vddl m7 vdd vdd pmos_rvt l=76n nfin=64 asej={64*ajf} adej={64*ajf} psej={64*pjf} pdej={64*pjf}

* Single units
Nu1 vddl u1 vdd vdd pmos_rvt l=76n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nu2 vddl u2 vdd vdd pmos_rvt l=76n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nu3 vddl u3 vdd vdd pmos_rvt l=76n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nu4 vddl u4 vdd vdd pmos_rvt l=76n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nu5 vddl u5 vdd vdd pmos_rvt l=76n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nu6 vddl u6 vdd vdd pmos_rvt l=76n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nu7 vddl u7 vdd vdd pmos_rvt l=76n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nu8 vddl u8 vdd vdd pmos_rvt l=76n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nu9 vddl u9 vdd vdd pmos_rvt l=76n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nu10 vddl u10 vdd vdd pmos_rvt l=76n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nu11 vddl u11 vdd vdd pmos_rvt l=76n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nu12 vddl u12 vdd vdd pmos_rvt l=76n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nu13 vddl u13 vdd vdd pmos_rvt l=76n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nu14 vddl u14 vdd vdd pmos_rvt l=76n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nu15 vddl u15 vdd vdd pmos_rvt l=76n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}

* Decoupling
* Four times the 3-fin stage's, with the header, to keep vddl's time constant and its droop
* on each edge
Cdec vddl vss {4p*c_spread}
Cw_vddl vddl vss {cw_route}

.ends cacsam_header
