* Cacsam delay stage: two inverters a rail, rail keepers, 6-bit coarse bank

.subckt cacsam_stage inp inn outp outn c0 c1 c2 c3 c4 c5 vddl vss

* First inverters, input to mid node
* 3 fins slvt at 20 nm: 14.0 ps into 2 fF at ss, 6.6 ps at ff (inverter_delay.csv). Two fins
* left the line at 363 ps at ss on an ideal supply, with no room for the header drop.
Nap mp inp vddl vddl pmos_slvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Nan mp inp vss vss nmos_slvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Nbp mn inn vddl vddl pmos_slvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Nbn mn inn vss vss nmos_slvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}

* Second inverters, mid node to output, same size as the first
Ncp outp mp vddl vddl pmos_slvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Ncn outp mp vss vss nmos_slvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Ndp outn mn vddl vddl pmos_slvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Ndn outn mn vss vss nmos_slvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}

* Rail keepers
* 1 fin lvt at 40 nm: 35 uA against 147 uA for the 3-fin slvt inverter at tt (gmid.csv),
* enough to hold the rails complementary without a visible fight on the edge
Nkpp outp outn vddl vddl pmos_lvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nkpn outp outn vss vss nmos_lvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nknp outn outp vddl vddl pmos_lvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nknn outn outp vss vss nmos_lvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* Coarse bank, every bit on the mid node
* LSB 0.55 fF: about 8 ps a step at ff, enough for 660 ps at full code, and 20 ps at ss.
* Each capacitor starts from its switched change C^2/(C + Cp), Cp being the bottom-plate wire
* and switch drain, and was then trimmed on the steps measured at the bit boundaries at ss,
* where the slower edges of large codes give the upper bits extra weight.
* Switch fins grow with the capacitor, about one fin a fF, so every bit sees nearly the same
* RC and keeps its binary weight at any edge speed. nmos_slvt at 20 nm gives 34.5 uA a fin
* at ss (gmid.csv).
Cp0 mp bp0 {0.551f*c_spread}
Np0 bp0 c0 vss vss nmos_slvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Cp1 mp bp1 {1.007f*c_spread}
Np1 bp1 c1 vss vss nmos_slvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Cp2 mp bp2 {1.886f*c_spread}
Np2 bp2 c2 vss vss nmos_slvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Cp3 mp bp3 {3.589f*c_spread}
Np3 bp3 c3 vss vss nmos_slvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Cp4 mp bp4 {7.097f*c_spread}
Np4 bp4 c4 vss vss nmos_slvt l=20n nfin=7 asej={7*ajf} adej={7*ajf} psej={7*pjf} pdej={7*pjf}
Cp5 mp bp5 {14.12f*c_spread}
Np5 bp5 c5 vss vss nmos_slvt l=20n nfin=14 asej={14*ajf} adej={14*ajf} psej={14*pjf} pdej={14*pjf}
Cn0 mn bn0 {0.551f*c_spread}
Nn0 bn0 c0 vss vss nmos_slvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Cn1 mn bn1 {1.007f*c_spread}
Nn1 bn1 c1 vss vss nmos_slvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Cn2 mn bn2 {1.886f*c_spread}
Nn2 bn2 c2 vss vss nmos_slvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Cn3 mn bn3 {3.589f*c_spread}
Nn3 bn3 c3 vss vss nmos_slvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Cn4 mn bn4 {7.097f*c_spread}
Nn4 bn4 c4 vss vss nmos_slvt l=20n nfin=7 asej={7*ajf} adej={7*ajf} psej={7*pjf} pdej={7*pjf}
Cn5 mn bn5 {14.12f*c_spread}
Nn5 bn5 c5 vss vss nmos_slvt l=20n nfin=14 asej={14*ajf} adej={14*ajf} psej={14*pjf} pdej={14*pjf}

* Wire loads
Cw_mp mp vss {cw_local}
Cw_mn mn vss {cw_local}
Cw_outp outp vss {cw_stage}
Cw_outn outn vss {cw_stage}
Cw_bp0 bp0 vss {cw_local}
Cw_bp1 bp1 vss {cw_local}
Cw_bp2 bp2 vss {cw_local}
Cw_bp3 bp3 vss {cw_local}
Cw_bp4 bp4 vss {cw_local}
Cw_bp5 bp5 vss {cw_local}
Cw_bn0 bn0 vss {cw_local}
Cw_bn1 bn1 vss {cw_local}
Cw_bn2 bn2 vss {cw_local}
Cw_bn3 bn3 vss {cw_local}
Cw_bn4 bn4 vss {cw_local}
Cw_bn5 bn5 vss {cw_local}

.ends cacsam_stage
