* Cacsam line header: segmented PMOS from vdd to vddl, with the vddl decoupling

.subckt cacsam_header m1 m2 m3 m4 m5 m6 m7 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vddl vdd vss

* Always-on section
* 127 units, as many as the switched ones, so the top fine step is no more than twice the bottom one
Non vddl vss vdd vdd pmos_rvt l=240n nfin=127 asej={127*ajf} adej={127*ajf} psej={127*pjf} pdej={127*pjf}

* Segments of sixteen units
* rvt at 240 nm, about 13 uS a fin at ss (own DC run, gmid.csv stops at 40 nm): long enough
* that 127 units span three coarse steps at tt and ff, one unit moving vddl by under 1 mV
Nm1 vddl m1 vdd vdd pmos_rvt l=240n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Nm2 vddl m2 vdd vdd pmos_rvt l=240n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Nm3 vddl m3 vdd vdd pmos_rvt l=240n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Nm4 vddl m4 vdd vdd pmos_rvt l=240n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Nm5 vddl m5 vdd vdd pmos_rvt l=240n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Nm6 vddl m6 vdd vdd pmos_rvt l=240n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Nm7 vddl m7 vdd vdd pmos_rvt l=240n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}

* Single units
Nu1 vddl u1 vdd vdd pmos_rvt l=240n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nu2 vddl u2 vdd vdd pmos_rvt l=240n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nu3 vddl u3 vdd vdd pmos_rvt l=240n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nu4 vddl u4 vdd vdd pmos_rvt l=240n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nu5 vddl u5 vdd vdd pmos_rvt l=240n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nu6 vddl u6 vdd vdd pmos_rvt l=240n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nu7 vddl u7 vdd vdd pmos_rvt l=240n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nu8 vddl u8 vdd vdd pmos_rvt l=240n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nu9 vddl u9 vdd vdd pmos_rvt l=240n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nu10 vddl u10 vdd vdd pmos_rvt l=240n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nu11 vddl u11 vdd vdd pmos_rvt l=240n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nu12 vddl u12 vdd vdd pmos_rvt l=240n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nu13 vddl u13 vdd vdd pmos_rvt l=240n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nu14 vddl u14 vdd vdd pmos_rvt l=240n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nu15 vddl u15 vdd vdd pmos_rvt l=240n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* Decoupling
* HEADER_1_NOTE
Cdec vddl vss {1p*c_spread}
Cw_vddl vddl vss {cw_route}

.ends cacsam_header
