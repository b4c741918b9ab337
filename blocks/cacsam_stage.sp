* Cacsam delay stage: two inverters a rail, rail keepers, 6-bit coarse bank

.subckt cacsam_stage inp inn outp outn c0 c1 c2 c3 c4 c5 vddl vss

* First inverters, input to mid node
* 2 fins slvt at 20 nm: 19.2 ps into 2 fF at ss, 8.7 ps at ff (inverter_delay.csv),
* short enough for the minimum-code line and the best slow-to-fast ratio of the flavours
Nap mp inp vddl vddl pmos_slvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nan mp inp vss vss nmos_slvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nbp mn inn vddl vddl pmos_slvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nbn mn inn vss vss nmos_slvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}

* Second inverters, mid node to output, same size as the first
Ncp outp mp vddl vddl pmos_slvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Ncn outp mp vss vss nmos_slvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Ndp outn mn vddl vddl pmos_slvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Ndn outn mn vss vss nmos_slvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}

* Rail keepers
* 1 fin lvt at 40 nm: 35 uA against 98 uA for the 2-fin slvt inverter at tt (gmid.csv),
* enough to hold the rails complementary without a visible fight on the edge
Nkpp outp outn vddl vddl pmos_lvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nkpn outp outn vss vss nmos_lvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nknp outn outp vddl vddl pmos_lvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nknn outn outp vss vss nmos_lvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* Coarse bank, bits 0 to 4 on the mid nodes
* Bit 5 sits on the outputs so that at full code the load splits about evenly between
* the two nodes of a rail. Every edge then stays short of half a period at ss.
* Unit 0.3 fF: about 14 ps a line step at ss and 5 ps at ff for the low bits.
* Switches are slvt at 20 nm, grown with the bit to keep the switch RC well under the
* edge time while the off-state drain load on the node stays small.
Cp0 mp bp0 {0.3f*c_spread}
Np0 bp0 c0 vss vss nmos_slvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Cp1 mp bp1 {0.6f*c_spread}
Np1 bp1 c1 vss vss nmos_slvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Cp2 mp bp2 {1.2f*c_spread}
Np2 bp2 c2 vss vss nmos_slvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Cp3 mp bp3 {2.4f*c_spread}
Np3 bp3 c3 vss vss nmos_slvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Cp4 mp bp4 {4.8f*c_spread}
Np4 bp4 c4 vss vss nmos_slvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Cn0 mn bn0 {0.3f*c_spread}
Nn0 bn0 c0 vss vss nmos_slvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Cn1 mn bn1 {0.6f*c_spread}
Nn1 bn1 c1 vss vss nmos_slvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Cn2 mn bn2 {1.2f*c_spread}
Nn2 bn2 c2 vss vss nmos_slvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Cn3 mn bn3 {2.4f*c_spread}
Nn3 bn3 c3 vss vss nmos_slvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Cn4 mn bn4 {4.8f*c_spread}
Nn4 bn4 c4 vss vss nmos_slvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}

* Coarse bank, bit 5 on the outputs
Cp5 outp bp5 {9.6f*c_spread}
Np5 bp5 c5 vss vss nmos_slvt l=20n nfin=8 asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf}
Cn5 outn bn5 {9.6f*c_spread}
Nn5 bn5 c5 vss vss nmos_slvt l=20n nfin=8 asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf}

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
