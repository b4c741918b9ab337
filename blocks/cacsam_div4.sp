* Cacsam logic clock divider: two TSPC toggle flops in ripple

.subckt cacsam_div4 clk clk_logic vdd vss

* First toggle flop, clocked by clk
* Sized for 2.6 GHz at ss: 2-fin lvt stages switch in about 23 ps into 2 fF (inverter_delay.csv),
* well inside the 190 ps half period.
* With the clock stopped high, ax and ay can float low. Their pull-downs are slvt and the devices
* above them rvt, which leak 0.15 µA against 0.01 µA a fin at 0.1 V at ss (gmid.csv), so the
* leakage holds them low instead of a keeper that would fight the next evaluation.
Nap1 ax1 as1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nap2 ax clk ax1 vdd pmos_rvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nan1 ax as1 vss vss nmos_slvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nap3 ay clk vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nan2 ay ax ay1 vss nmos_slvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nan3 ay1 clk vss vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nap4 as1 ay vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nan4 as1 clk as2 vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nan5 as2 ay vss vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Naqp aq as1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Naqn aq as1 vss vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}

* First flop keepers
* 1 fin rvt at 60 nm, weaker than any 2-fin lvt driver they meet, so every edge overrides them.
* The PMOS on ay holds it high only while as1 is low, which is always the right level.
Naksp as1 aq vdd vdd pmos_rvt l=60n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Naksn as1 aq vss vss nmos_rvt l=60n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nakyp ay as1 vdd vdd pmos_rvt l=60n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* Second toggle flop, clocked by the first
Nbp1 bx1 bs1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nbp2 bx aq bx1 vdd pmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nbn1 bx bs1 vss vss nmos_slvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nbp3 by aq vdd vdd pmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nbn2 by bx by1 vss nmos_slvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nbn3 by1 aq vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nbp4 bs1 by vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nbn4 bs1 aq bs2 vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nbn5 bs2 by vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* Second flop keepers
Nbksp bs1 clk_logic vdd vdd pmos_rvt l=60n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nbksn bs1 clk_logic vss vss nmos_rvt l=60n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nbkyp by bs1 vdd vdd pmos_rvt l=60n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* Clock driver
* clk_logic carries the clock wire and the logic's flops, about 4 fF: 4 fins lvt, 16 ps into
* 5 fF at tt (inverter_delay.csv).
Nop clk_logic bs1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Non clk_logic bs1 vss vss nmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}

* Wire loads
Cw_ax ax vss {cw_local}
Cw_ax1 ax1 vss {cw_local}
Cw_ay ay vss {cw_local}
Cw_ay1 ay1 vss {cw_local}
Cw_as1 as1 vss {cw_local}
Cw_as2 as2 vss {cw_local}
Cw_aq aq vss {cw_local}
Cw_bx bx vss {cw_local}
Cw_bx1 bx1 vss {cw_local}
Cw_by by vss {cw_local}
Cw_by1 by1 vss {cw_local}
Cw_bs1 bs1 vss {cw_local}
Cw_bs2 bs2 vss {cw_local}
Cw_clk_logic clk_logic vss {cw_clock}
.ends cacsam_div4
