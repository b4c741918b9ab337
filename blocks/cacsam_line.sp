* Cacsam delay line: input stage, eight counted stages, dummy load and shared header

.subckt cacsam_line inp inn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n c0 c1 c2 c3 c4 c5 m1 m2 m3 m4 m5 m6 m7 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vdd vss

* Stage 0 shapes the input edge, stage 9 loads stage 8 like any other stage
Xs0 inp inn t0p t0n c0 c1 c2 c3 c4 c5 vddl vss cacsam_stage
Xs1 t0p t0n t1p t1n c0 c1 c2 c3 c4 c5 vddl vss cacsam_stage
Xs2 t1p t1n t2p t2n c0 c1 c2 c3 c4 c5 vddl vss cacsam_stage
Xs3 t2p t2n t3p t3n c0 c1 c2 c3 c4 c5 vddl vss cacsam_stage
Xs4 t3p t3n t4p t4n c0 c1 c2 c3 c4 c5 vddl vss cacsam_stage
Xs5 t4p t4n t5p t5n c0 c1 c2 c3 c4 c5 vddl vss cacsam_stage
Xs6 t5p t5n t6p t6n c0 c1 c2 c3 c4 c5 vddl vss cacsam_stage
Xs7 t6p t6n t7p t7n c0 c1 c2 c3 c4 c5 vddl vss cacsam_stage
Xs8 t7p t7n t8p t8n c0 c1 c2 c3 c4 c5 vddl vss cacsam_stage
Xs9 t8p t8n dp dn c0 c1 c2 c3 c4 c5 vddl vss cacsam_stage

Xh m1 m2 m3 m4 m5 m6 m7 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vddl vdd vss cacsam_header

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

.ends cacsam_line
