* Cacsam delay line: entry stages, eight counted stages, dummy load and shared header

.subckt cacsam_line inp inn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n c0 c1 c2 c3 c4 c5 m1 m2 m3 m4 m5 m6 m7 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vtrkp vtrkn vdd vss

* Entry stages and stage 0 shape the input edge, stage 9 loads stage 8 like any other stage
* Twelve stages share vddl, so at a 50% input duty cycle every eighth of the period carries the
* edges of exactly three stages. With ten, stages 0 and 9 added a third edge in two eighths of
* each half period and rippled vddl at twice the input frequency, which spread the nominal stage
* delays over 1.5 ps in pairs. The two entry stages also let the input edge settle before tap 0.
Xe1 inp inn e1p e1n c0 c1 c2 c3 c4 c5 vtrkp vtrkn vddl vss cacsam_stage
Xe2 e1p e1n e2p e2n c0 c1 c2 c3 c4 c5 vtrkp vtrkn vddl vss cacsam_stage
Xs0 e2p e2n t0p t0n c0 c1 c2 c3 c4 c5 vtrkp vtrkn vddl vss cacsam_stage
Xs1 t0p t0n t1p t1n c0 c1 c2 c3 c4 c5 vtrkp vtrkn vddl vss cacsam_stage
Xs2 t1p t1n t2p t2n c0 c1 c2 c3 c4 c5 vtrkp vtrkn vddl vss cacsam_stage
Xs3 t2p t2n t3p t3n c0 c1 c2 c3 c4 c5 vtrkp vtrkn vddl vss cacsam_stage
Xs4 t3p t3n t4p t4n c0 c1 c2 c3 c4 c5 vtrkp vtrkn vddl vss cacsam_stage
Xs5 t4p t4n t5p t5n c0 c1 c2 c3 c4 c5 vtrkp vtrkn vddl vss cacsam_stage
Xs6 t5p t5n t6p t6n c0 c1 c2 c3 c4 c5 vtrkp vtrkn vddl vss cacsam_stage
Xs7 t6p t6n t7p t7n c0 c1 c2 c3 c4 c5 vtrkp vtrkn vddl vss cacsam_stage
Xs8 t7p t7n t8p t8n c0 c1 c2 c3 c4 c5 vtrkp vtrkn vddl vss cacsam_stage
Xs9 t8p t8n dp dn c0 c1 c2 c3 c4 c5 vtrkp vtrkn vddl vss cacsam_stage

Xh m1 m2 m3 m4 m5 m6 m7 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vddl vdd vss cacsam_header

* Element controls
* One route each from the DAC, along the twelve stages
Cw_vtrkp vtrkp vss {cw_route}
Cw_vtrkn vtrkn vss {cw_route}

* Tap rails
* The restorers sit beside their stages, so the rails carry local wire and the full-swing
* tap nets carry the routes.
Cw_t0p t0p vss {cw_local}
Cw_t0n t0n vss {cw_local}
Cw_t1p t1p vss {cw_local}
Cw_t1n t1n vss {cw_local}
Cw_t2p t2p vss {cw_local}
Cw_t2n t2n vss {cw_local}
Cw_t3p t3p vss {cw_local}
Cw_t3n t3n vss {cw_local}
Cw_t4p t4p vss {cw_local}
Cw_t4n t4n vss {cw_local}
Cw_t5p t5p vss {cw_local}
Cw_t5n t5n vss {cw_local}
Cw_t6p t6p vss {cw_local}
Cw_t6n t6n vss {cw_local}
Cw_t7p t7p vss {cw_local}
Cw_t7n t7n vss {cw_local}
Cw_t8p t8p vss {cw_local}
Cw_t8n t8n vss {cw_local}

* Loads the untapped rails lack
* Gate-only copies of a restorer input (48 fins slvt) on every untapped rail, and of the next
* stage's first inverters (12 fins at 40 nm and 16 fins at 100 nm, slvt) on the dummy's
* outputs, so the entry stages and the dummy draw a counted stage's charge from vddl on each
* edge. On the ten-stage line with the 12-fin first-inverter PMOS, the dummy's bare rails
* stopped the line bench at ff ("Timestep too small" on dp); with these loads it passed.
Nrest_e1p vss e1p vss vss nmos_slvt l=20n nfin=48 asej={48*ajf} adej={48*ajf} psej={48*pjf} pdej={48*pjf}
Nrest_e1n vss e1n vss vss nmos_slvt l=20n nfin=48 asej={48*ajf} adej={48*ajf} psej={48*pjf} pdej={48*pjf}
Nrest_e2p vss e2p vss vss nmos_slvt l=20n nfin=48 asej={48*ajf} adej={48*ajf} psej={48*pjf} pdej={48*pjf}
Nrest_e2n vss e2n vss vss nmos_slvt l=20n nfin=48 asej={48*ajf} adej={48*ajf} psej={48*pjf} pdej={48*pjf}
Nrest_dp vss dp vss vss nmos_slvt l=20n nfin=48 asej={48*ajf} adej={48*ajf} psej={48*pjf} pdej={48*pjf}
Nrest_dn vss dn vss vss nmos_slvt l=20n nfin=48 asej={48*ajf} adej={48*ajf} psej={48*pjf} pdej={48*pjf}
Nnext_dpp vddl dp vddl vddl pmos_slvt l=40n nfin=12 asej={12*ajf} adej={12*ajf} psej={12*pjf} pdej={12*pjf}
Nnext_dpn vss dp vss vss nmos_slvt l=100n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Nnext_dnp vddl dn vddl vddl pmos_slvt l=40n nfin=12 asej={12*ajf} adej={12*ajf} psej={12*pjf} pdej={12*pjf}
Nnext_dnn vss dn vss vss nmos_slvt l=100n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf}
Cw_e1p e1p vss {cw_local}
Cw_e1n e1n vss {cw_local}
Cw_e2p e2p vss {cw_local}
Cw_e2n e2n vss {cw_local}
Cw_dp dp vss {cw_local}
Cw_dn dn vss {cw_local}

.ends cacsam_line
