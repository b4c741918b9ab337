* Cacsam delay stage: two inverters a rail, rail keepers, 6-bit coarse bank

.subckt cacsam_stage inp inn outp outn c0 c1 c2 c3 c4 c5 vddl vss

* First inverters, input to mid node
* 12 fins slvt at 20 nm: 9.2 mV of threshold sigma against 18.4 mV at 3 fins, and a quarter
* of the white timing variance a node. The bank grows with the drive, so the delay per code
* stays near that of the 3-fin stage (14.0 ps into 2 fF at ss, inverter_delay.csv).
Nap mp inp vddl vddl pmos_slvt l=20n nfin=12 asej={12*ajf} adej={12*ajf} psej={12*pjf} pdej={12*pjf}
Nan mp inp vss vss nmos_slvt l=20n nfin=12 asej={12*ajf} adej={12*ajf} psej={12*pjf} pdej={12*pjf}
Nbp mn inn vddl vddl pmos_slvt l=20n nfin=12 asej={12*ajf} adej={12*ajf} psej={12*pjf} pdej={12*pjf}
Nbn mn inn vss vss nmos_slvt l=20n nfin=12 asej={12*ajf} adej={12*ajf} psej={12*pjf} pdej={12*pjf}

* Second inverters, mid node to output, same size as the first
Ncp outp mp vddl vddl pmos_slvt l=20n nfin=12 asej={12*ajf} adej={12*ajf} psej={12*pjf} pdej={12*pjf}
Ncn outp mp vss vss nmos_slvt l=20n nfin=12 asej={12*ajf} adej={12*ajf} psej={12*pjf} pdej={12*pjf}
Ndp outn mn vddl vddl pmos_slvt l=20n nfin=12 asej={12*ajf} adej={12*ajf} psej={12*pjf} pdej={12*pjf}
Ndn outn mn vss vss nmos_slvt l=20n nfin=12 asej={12*ajf} adej={12*ajf} psej={12*pjf} pdej={12*pjf}

* Rail keepers
* 4 fins lvt at 40 nm: 140 uA against 590 uA for the 12-fin slvt inverter at tt (gmid.csv),
* enough to hold the rails complementary without a visible fight on the edge
Nkpp outp outn vddl vddl pmos_lvt l=40n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nkpn outp outn vss vss nmos_lvt l=40n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nknp outn outp vddl vddl pmos_lvt l=40n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nknn outn outp vss vss nmos_lvt l=40n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}

* Coarse bank, every bit on the mid node
* LSB 2.09 fF: about 8 ps a step at ff and 20 ps at ss. The bank is 4.4 times that of the
* 3-fin stage, not 4, because the wire loads do not grow with the devices and at 4 times the
* top code at ff gave only 592 ps.
* Each capacitor starts from its switched change C^2/(C + Cp), Cp being the bottom-plate wire
* and switch drain, and was then trimmed on the steps measured at the bit boundaries at ss.
* The steps at the bit boundaries are left 1 to 3 ps below the LSB step there, because doubled
* wires take the same weight from every bit and add it to those steps.
* Switch fins grow with the capacitor, about one fin a fF, so every bit sees nearly the same
* RC and keeps its binary weight at any edge speed. nmos_slvt at 20 nm gives 34.5 uA a fin
* at ss (gmid.csv).
Cp0 mp bp0 {2.094f*c_spread}
Np0 bp0 c0 vss vss nmos_slvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Cp1 mp bp1 {4.092f*c_spread}
Np1 bp1 c1 vss vss nmos_slvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Cp2 mp bp2 {8.006f*c_spread}
Np2 bp2 c2 vss vss nmos_slvt l=20n nfin=9 asej={9*ajf} adej={9*ajf} psej={9*pjf} pdej={9*pjf}
Cp3 mp bp3 {15.79f*c_spread}
Np3 bp3 c3 vss vss nmos_slvt l=20n nfin=18 asej={18*ajf} adej={18*ajf} psej={18*pjf} pdej={18*pjf}
Cp4 mp bp4 {31.41f*c_spread}
Np4 bp4 c4 vss vss nmos_slvt l=20n nfin=31 asej={31*ajf} adej={31*ajf} psej={31*pjf} pdej={31*pjf}
Cp5 mp bp5 {62.85f*c_spread}
Np5 bp5 c5 vss vss nmos_slvt l=20n nfin=62 asej={62*ajf} adej={62*ajf} psej={62*pjf} pdej={62*pjf}
Cn0 mn bn0 {2.094f*c_spread}
Nn0 bn0 c0 vss vss nmos_slvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Cn1 mn bn1 {4.092f*c_spread}
Nn1 bn1 c1 vss vss nmos_slvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Cn2 mn bn2 {8.006f*c_spread}
Nn2 bn2 c2 vss vss nmos_slvt l=20n nfin=9 asej={9*ajf} adej={9*ajf} psej={9*pjf} pdej={9*pjf}
Cn3 mn bn3 {15.79f*c_spread}
Nn3 bn3 c3 vss vss nmos_slvt l=20n nfin=18 asej={18*ajf} adej={18*ajf} psej={18*pjf} pdej={18*pjf}
Cn4 mn bn4 {31.41f*c_spread}
Nn4 bn4 c4 vss vss nmos_slvt l=20n nfin=31 asej={31*ajf} adej={31*ajf} psej={31*pjf} pdej={31*pjf}
Cn5 mn bn5 {62.85f*c_spread}
Nn5 bn5 c5 vss vss nmos_slvt l=20n nfin=62 asej={62*ajf} adej={62*ajf} psej={62*pjf} pdej={62*pjf}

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
