* Cacsam false-lock sampler: eight tap flops on ref, handed over while ref is low

.subckt cacsam_sampler ref t1 t2 t3 t4 t5 t6 t7 t8 clk_logic snap1 snap2 snap3 snap4 snap5 snap6 snap7 snap8 vdd vss

* clk_logic is not used inside. The handover latch opens only while ref is low, so the
* snapshot changes half a period after ref rises and is steady across the clk_logic edge,
* which the divider places 60 to 100 ps after ref.

* clock buffer
Nci_p ckb ref vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ 4 fins: about 3.5 fF of flop clocks and wire, 9 to 16 ps into 2 to 5 fF at tt (inverter_delay.csv)
Nci_n ckb ref vss vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ncj_p ck2 ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins: eight latch gates and wire, 15 ps into 2 fF at tt (inverter_delay.csv)
Ncj_n ck2 ckb vss vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}

* Delay load on ckb. Doubled wires slow the data side's first node more than the clock, so
* the sampling edge is held back by about 1.9 ps at ss to centre the rising offset between
* single and doubled wire loads.
Cd_ckb ckb vss {0.8f * c_spread}

* tap 1
* Negative-edge TSPC flop on ckb (ref delayed once), a keeper on its output node, and a
* latch that is open while ref is low. Every tap is built alike.
Nf1_pe f1_e f1_y vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ holds X once Y rises, so a tap falling just after the edge cannot undo the sample
Nf1_pd f1_x t1 f1_e vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ 1 fin: each tap sees one 1-fin pair, like the detector inputs
Nf1_nc f1_x ckb f1_a vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf1_nd f1_a t1 vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf1_ny f1_y ckb vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf1_pc f1_b ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins: Y must rise before a late falling tap can disturb it
Nf1_px f1_y f1_x f1_b vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf1_pk f1_c ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins: overrides the keeper below
Nf1_py f1_q f1_y f1_c vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf1_ny2 f1_q f1_y vss vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins: overrides the keeper below
Nf1_pi f1_k f1_q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf1_ni f1_k f1_q vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf1_pw f1_q f1_k vdd vdd pmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ weak keeper: rvt 40 nm gives 21 uA a fin against 39 uA for lvt 20 nm (gmid.csv, tt)
Nf1_nw f1_q f1_k vss vss nmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh1_pq h1_s f1_q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh1_pc snap1 ck2 h1_s vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh1_nc snap1 ckb h1_a vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh1_nq h1_a f1_q vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* tap 2
Nf2_pe f2_e f2_y vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf2_pd f2_x t2 f2_e vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf2_nc f2_x ckb f2_a vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf2_nd f2_a t2 vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf2_ny f2_y ckb vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf2_pc f2_b ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf2_px f2_y f2_x f2_b vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf2_pk f2_c ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf2_py f2_q f2_y f2_c vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf2_ny2 f2_q f2_y vss vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf2_pi f2_k f2_q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf2_ni f2_k f2_q vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf2_pw f2_q f2_k vdd vdd pmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf2_nw f2_q f2_k vss vss nmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh2_pq h2_s f2_q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh2_pc snap2 ck2 h2_s vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh2_nc snap2 ckb h2_a vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh2_nq h2_a f2_q vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* tap 3
Nf3_pe f3_e f3_y vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf3_pd f3_x t3 f3_e vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf3_nc f3_x ckb f3_a vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf3_nd f3_a t3 vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf3_ny f3_y ckb vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf3_pc f3_b ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf3_px f3_y f3_x f3_b vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf3_pk f3_c ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf3_py f3_q f3_y f3_c vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf3_ny2 f3_q f3_y vss vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf3_pi f3_k f3_q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf3_ni f3_k f3_q vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf3_pw f3_q f3_k vdd vdd pmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf3_nw f3_q f3_k vss vss nmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh3_pq h3_s f3_q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh3_pc snap3 ck2 h3_s vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh3_nc snap3 ckb h3_a vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh3_nq h3_a f3_q vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* tap 4
Nf4_pe f4_e f4_y vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf4_pd f4_x t4 f4_e vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf4_nc f4_x ckb f4_a vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf4_nd f4_a t4 vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf4_ny f4_y ckb vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf4_pc f4_b ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf4_px f4_y f4_x f4_b vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf4_pk f4_c ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf4_py f4_q f4_y f4_c vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf4_ny2 f4_q f4_y vss vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf4_pi f4_k f4_q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf4_ni f4_k f4_q vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf4_pw f4_q f4_k vdd vdd pmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf4_nw f4_q f4_k vss vss nmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh4_pq h4_s f4_q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh4_pc snap4 ck2 h4_s vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh4_nc snap4 ckb h4_a vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh4_nq h4_a f4_q vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* tap 5
Nf5_pe f5_e f5_y vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf5_pd f5_x t5 f5_e vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf5_nc f5_x ckb f5_a vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf5_nd f5_a t5 vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf5_ny f5_y ckb vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf5_pc f5_b ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf5_px f5_y f5_x f5_b vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf5_pk f5_c ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf5_py f5_q f5_y f5_c vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf5_ny2 f5_q f5_y vss vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf5_pi f5_k f5_q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf5_ni f5_k f5_q vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf5_pw f5_q f5_k vdd vdd pmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf5_nw f5_q f5_k vss vss nmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh5_pq h5_s f5_q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh5_pc snap5 ck2 h5_s vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh5_nc snap5 ckb h5_a vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh5_nq h5_a f5_q vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* tap 6
Nf6_pe f6_e f6_y vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf6_pd f6_x t6 f6_e vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf6_nc f6_x ckb f6_a vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf6_nd f6_a t6 vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf6_ny f6_y ckb vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf6_pc f6_b ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf6_px f6_y f6_x f6_b vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf6_pk f6_c ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf6_py f6_q f6_y f6_c vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf6_ny2 f6_q f6_y vss vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf6_pi f6_k f6_q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf6_ni f6_k f6_q vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf6_pw f6_q f6_k vdd vdd pmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf6_nw f6_q f6_k vss vss nmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh6_pq h6_s f6_q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh6_pc snap6 ck2 h6_s vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh6_nc snap6 ckb h6_a vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh6_nq h6_a f6_q vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* tap 7
Nf7_pe f7_e f7_y vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf7_pd f7_x t7 f7_e vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf7_nc f7_x ckb f7_a vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf7_nd f7_a t7 vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf7_ny f7_y ckb vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf7_pc f7_b ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf7_px f7_y f7_x f7_b vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf7_pk f7_c ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf7_py f7_q f7_y f7_c vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf7_ny2 f7_q f7_y vss vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf7_pi f7_k f7_q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf7_ni f7_k f7_q vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf7_pw f7_q f7_k vdd vdd pmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf7_nw f7_q f7_k vss vss nmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh7_pq h7_s f7_q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh7_pc snap7 ck2 h7_s vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh7_nc snap7 ckb h7_a vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh7_nq h7_a f7_q vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* tap 8
Nf8_pe f8_e f8_y vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf8_pd f8_x t8 f8_e vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf8_nc f8_x ckb f8_a vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf8_nd f8_a t8 vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf8_ny f8_y ckb vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf8_pc f8_b ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf8_px f8_y f8_x f8_b vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf8_pk f8_c ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf8_py f8_q f8_y f8_c vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf8_ny2 f8_q f8_y vss vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nf8_pi f8_k f8_q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf8_ni f8_k f8_q vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf8_pw f8_q f8_k vdd vdd pmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nf8_nw f8_q f8_k vss vss nmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh8_pq h8_s f8_q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh8_pc snap8 ck2 h8_s vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh8_nc snap8 ckb h8_a vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nh8_nq h8_a f8_q vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* wire loads
Cw_ckb ckb vss {cw_route}
Cw_ck2 ck2 vss {cw_route}
Cw_f1_a f1_a vss {cw_local}
Cw_f1_e f1_e vss {cw_local}
Cw_f1_b f1_b vss {cw_local}
Cw_f1_c f1_c vss {cw_local}
Cw_f1_q f1_q vss {cw_local}
Cw_f1_k f1_k vss {cw_local}
Cw_f1_x f1_x vss {cw_local}
Cw_f1_y f1_y vss {cw_local}
Cw_f2_a f2_a vss {cw_local}
Cw_f2_e f2_e vss {cw_local}
Cw_f2_b f2_b vss {cw_local}
Cw_f2_c f2_c vss {cw_local}
Cw_f2_q f2_q vss {cw_local}
Cw_f2_k f2_k vss {cw_local}
Cw_f2_x f2_x vss {cw_local}
Cw_f2_y f2_y vss {cw_local}
Cw_f3_a f3_a vss {cw_local}
Cw_f3_e f3_e vss {cw_local}
Cw_f3_b f3_b vss {cw_local}
Cw_f3_c f3_c vss {cw_local}
Cw_f3_q f3_q vss {cw_local}
Cw_f3_k f3_k vss {cw_local}
Cw_f3_x f3_x vss {cw_local}
Cw_f3_y f3_y vss {cw_local}
Cw_f4_a f4_a vss {cw_local}
Cw_f4_e f4_e vss {cw_local}
Cw_f4_b f4_b vss {cw_local}
Cw_f4_c f4_c vss {cw_local}
Cw_f4_q f4_q vss {cw_local}
Cw_f4_k f4_k vss {cw_local}
Cw_f4_x f4_x vss {cw_local}
Cw_f4_y f4_y vss {cw_local}
Cw_f5_a f5_a vss {cw_local}
Cw_f5_e f5_e vss {cw_local}
Cw_f5_b f5_b vss {cw_local}
Cw_f5_c f5_c vss {cw_local}
Cw_f5_q f5_q vss {cw_local}
Cw_f5_k f5_k vss {cw_local}
Cw_f5_x f5_x vss {cw_local}
Cw_f5_y f5_y vss {cw_local}
Cw_f6_a f6_a vss {cw_local}
Cw_f6_e f6_e vss {cw_local}
Cw_f6_b f6_b vss {cw_local}
Cw_f6_c f6_c vss {cw_local}
Cw_f6_q f6_q vss {cw_local}
Cw_f6_k f6_k vss {cw_local}
Cw_f6_x f6_x vss {cw_local}
Cw_f6_y f6_y vss {cw_local}
Cw_f7_a f7_a vss {cw_local}
Cw_f7_e f7_e vss {cw_local}
Cw_f7_b f7_b vss {cw_local}
Cw_f7_c f7_c vss {cw_local}
Cw_f7_q f7_q vss {cw_local}
Cw_f7_k f7_k vss {cw_local}
Cw_f7_x f7_x vss {cw_local}
Cw_f7_y f7_y vss {cw_local}
Cw_f8_a f8_a vss {cw_local}
Cw_f8_e f8_e vss {cw_local}
Cw_f8_b f8_b vss {cw_local}
Cw_f8_c f8_c vss {cw_local}
Cw_f8_q f8_q vss {cw_local}
Cw_f8_k f8_k vss {cw_local}
Cw_f8_x f8_x vss {cw_local}
Cw_f8_y f8_y vss {cw_local}
Cw_h1_a h1_a vss {cw_local}
Cw_h1_s h1_s vss {cw_local}
Cw_h2_a h2_a vss {cw_local}
Cw_h2_s h2_s vss {cw_local}
Cw_h3_a h3_a vss {cw_local}
Cw_h3_s h3_s vss {cw_local}
Cw_h4_a h4_a vss {cw_local}
Cw_h4_s h4_s vss {cw_local}
Cw_h5_a h5_a vss {cw_local}
Cw_h5_s h5_s vss {cw_local}
Cw_h6_a h6_a vss {cw_local}
Cw_h6_s h6_s vss {cw_local}
Cw_h7_a h7_a vss {cw_local}
Cw_h7_s h7_s vss {cw_local}
Cw_h8_a h8_a vss {cw_local}
Cw_h8_s h8_s vss {cw_local}
Cw_snap1 snap1 vss {cw_route}
Cw_snap2 snap2 vss {cw_route}
Cw_snap3 snap3 vss {cw_route}
Cw_snap4 snap4 vss {cw_route}
Cw_snap5 snap5 vss {cw_route}
Cw_snap6 snap6 vss {cw_route}
Cw_snap7 snap7 vss {cw_route}
Cw_snap8 snap8 vss {cw_route}
.ends cacsam_sampler
