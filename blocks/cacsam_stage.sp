* Cacsam delay stage: two inverters a rail, rail keepers, 6-bit coarse bank and a tracking element

.subckt cacsam_stage inp inn outp outn c0 c1 c2 c3 c4 c5 vtrkp vtrkn vddl vss

* First inverters, input to mid node
* At a fixed stage delay the NMOS share of the delay sigma is its current error times the
* mid-node edge, so it falls with gate area and not with current. 16 fins at 100 nm give 6.7
* times the gate area of 12 fins at 20 nm (3.6 mV of threshold sigma against 9.2 mV) at 0.69
* of the current (20.0 against 38.7 uA a fin at tt, gmid.csv), so the bank shrinks with it.
* The PMOS is 40 nm, 12 fins (12 x 22.8 uA at tt, gmid.csv), a little weaker than the NMOS. Its
* share is small (0.02 and 0.15 ps, stage sensitivity bench at tt), and a longer gate would cost
* minimum delay at ss. At 14 fins, matching the NMOS current, the complementary rail led the
* true one and lengthened stages 1 and 2 by 2 to 3 ps (2.48 ps of nominal spacing error).
Nap mp inp vddl vddl pmos_slvt l=40n nfin=12 asej={12*ajf} adej={12*ajf} psej={12*pjf} pdej={12*pjf}
Nan mp inp vss vss nmos_slvt l=100n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Nbp mn inn vddl vddl pmos_slvt l=40n nfin=12 asej={12*ajf} adej={12*ajf} psej={12*pjf} pdej={12*pjf}
Nbn mn inn vss vss nmos_slvt l=100n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}

* Second inverters, mid node to output
* The share is the threshold offset over the mid-node slope, so area alone counts. Their gates
* sit on the mid node, where 9.3 fF replaces bank that the line needs anyway (1.4 fF at 12
* fins at 20 nm). 40 and 32 fins at 60 nm have 10 and 8 times that area and 1.9 times its
* current (17.8 and 26.7 uA a fin at tt, gmid.csv), for the larger first-inverter and keeper
* gates that the output now carries.
Ncp outp mp vddl vddl pmos_slvt l=60n nfin=40 asej={40*ajf} adej={40*ajf} psej={40*pjf} pdej={40*pjf}
Ncn outp mp vss vss nmos_slvt l=60n nfin=32 asej={32*ajf} adej={32*ajf} psej={32*pjf} pdej={32*pjf}
Ndp outn mn vddl vddl pmos_slvt l=60n nfin=40 asej={40*ajf} adej={40*ajf} psej={40*pjf} pdej={40*pjf}
Ndn outn mn vss vss nmos_slvt l=60n nfin=32 asej={32*ajf} adej={32*ajf} psej={32*pjf} pdej={32*pjf}

* Rail keepers
* 6 fins lvt at 80 nm: the current of the former 4 fins at 40 nm (116 and 71 uA at tt,
* gmid.csv) over three times the area, which took the NMOS keeper's share from 0.21 to 0.04 ps
Nkpp outp outn vddl vddl pmos_lvt l=80n nfin=6 asej={6*ajf} adej={6*ajf} psej={6*pjf} pdej={6*pjf}
Nkpn outp outn vss vss nmos_lvt l=80n nfin=6 asej={6*ajf} adej={6*ajf} psej={6*pjf} pdej={6*pjf}
Nknp outn outp vddl vddl pmos_lvt l=80n nfin=6 asej={6*ajf} adej={6*ajf} psej={6*pjf} pdej={6*pjf}
Nknn outn outp vss vss nmos_lvt l=80n nfin=6 asej={6*ajf} adej={6*ajf} psej={6*pjf} pdej={6*pjf}

* Coarse bank, every bit on the mid node
* The bank of the 12-fin stage at 20 nm, whose bit weights were trimmed on the steps measured
* at the bit boundaries at ss, scaled by 0.616 with the first inverters' current (0.69 for the
* NMOS, 0.62 for the PMOS). The LSB is 1.29 fF. At 0.72 the restorers' 48-fin inputs slowed the
* rails enough that the largest coarse step at ss read 25.12 ps (line bench). At 0.684 the
* 12-fin PMOS did not bring the top codes' mid nodes to the rail within half a period at ss
* (no edge passed the line at coarse 58 to 63, 1 GHz), so the bank came down by 0.9 again.
* Switch fins follow the capacitor, about one fin a fF with three at least, so every bit sees
* nearly the same RC and keeps its binary weight at any edge speed.
Cp0 mp bp0 {1.2891f*c_spread}
Np0 bp0 c0 vss vss nmos_slvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Cp1 mp bp1 {2.5190f*c_spread}
Np1 bp1 c1 vss vss nmos_slvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Cp2 mp bp2 {4.9285f*c_spread}
Np2 bp2 c2 vss vss nmos_slvt l=20n nfin=5 asej={5*ajf} adej={5*ajf} psej={5*pjf} pdej={5*pjf}
Cp3 mp bp3 {9.7203f*c_spread}
Np3 bp3 c3 vss vss nmos_slvt l=20n nfin=11 asej={11*ajf} adej={11*ajf} psej={11*pjf} pdej={11*pjf}
Cp4 mp bp4 {19.3360f*c_spread}
Np4 bp4 c4 vss vss nmos_slvt l=20n nfin=20 asej={20*ajf} adej={20*ajf} psej={20*pjf} pdej={20*pjf}
Cp5 mp bp5 {38.6905f*c_spread}
Np5 bp5 c5 vss vss nmos_slvt l=20n nfin=38 asej={38*ajf} adej={38*ajf} psej={38*pjf} pdej={38*pjf}
Cn0 mn bn0 {1.2891f*c_spread}
Nn0 bn0 c0 vss vss nmos_slvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Cn1 mn bn1 {2.5190f*c_spread}
Nn1 bn1 c1 vss vss nmos_slvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Cn2 mn bn2 {4.9285f*c_spread}
Nn2 bn2 c2 vss vss nmos_slvt l=20n nfin=5 asej={5*ajf} adej={5*ajf} psej={5*pjf} pdej={5*pjf}
Cn3 mn bn3 {9.7203f*c_spread}
Nn3 bn3 c3 vss vss nmos_slvt l=20n nfin=11 asej={11*ajf} adej={11*ajf} psej={11*pjf} pdej={11*pjf}
Cn4 mn bn4 {19.3360f*c_spread}
Nn4 bn4 c4 vss vss nmos_slvt l=20n nfin=20 asej={20*ajf} adej={20*ajf} psej={20*pjf} pdej={20*pjf}
Cn5 mn bn5 {38.6905f*c_spread}
Nn5 bn5 c5 vss vss nmos_slvt l=20n nfin=38 asej={38*ajf} adej={38*ajf} psej={38*pjf} pdej={38*pjf}

* Tracking element
* A long-gate MOS capacitor pair a rail with its gates on the mid node: a PMOS whose source and
* drain sit on vtrkp and an NMOS on vtrkn, which the DAC holds at vdd - vtrkp. With vtrkp low
* neither channel inverts over the mid node's swing, so the minimum delay barely moves. As vtrkp
* rises the PMOS inverts over the low part of the swing and the NMOS over the high part. One
* device alone slows only one edge of its rail, and the twelve stages' duty error closed the
* pulse at ff (36 fins at 1200 nm, vtrkp 0.4 V). Nothing in the stage switches, so a code step
* reaches the line only through the DAC's own time constant.
* The fins set the cost at vtrkp 0 (overlap and fringe a fin, the same at 600, 800 and 1200 nm:
* 386.0 to 386.7 ps at ss, coarse 0, fine 64), and 18 a side leave the minimum delay at ss just
* under 380 ps. The length is 600 nm because the swing then holds with vtrkp up to vdd wherever
* the line is near T, and the kit's cards as loaded and its NQS copy agree within 10%. At 1200 nm
* the cards as loaded read 707 ps against 558 ps with NQS at ss, coarse 0, vtrkp 0.4 V, and both
* lost the swing at 0.45 V; at 600 nm the same point reads 546 and 526 ps and the line kept its
* swing to 0.665 V (812 and 775 ps).
Ntpp vtrkp mp vtrkp vddl pmos_slvt l=600n nfin=18 asej={18*ajf} adej={18*ajf} psej={18*pjf} pdej={18*pjf}
Ntpn vtrkn mp vtrkn vss nmos_slvt l=600n nfin=18 asej={18*ajf} adej={18*ajf} psej={18*pjf} pdej={18*pjf}
Ntnp vtrkp mn vtrkp vddl pmos_slvt l=600n nfin=18 asej={18*ajf} adej={18*ajf} psej={18*pjf} pdej={18*pjf}
Ntnn vtrkn mn vtrkn vss nmos_slvt l=600n nfin=18 asej={18*ajf} adej={18*ajf} psej={18*pjf} pdej={18*pjf}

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
