* Cacsam bang-bang detector: edge arbiter and dead-zone-free retimer

.subckt cacsam_bbpd ref fb clk_logic rst_n early late vdd vss

* ref edge flop (up)
* The flip point is set by the threshold offsets of every device from the tap to the mutex.
* At 4 fins the two paths and the mutex gave a flip sigma of about 1.1 ps over the mismatch
* seeds, so nc, pq and the mutex are 32 fins and nx is 16. The input device's gate is copied
* on every other tap by the dummies in cacsam_analog, so those must be resized with it. The
* reset side stays small, except where it drives the larger gates (pr, pc, nr, py).
Nup_pr up_s rst vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ 4 fins with pc: up_x carries nx and py (24 fins) and must be high before the next edge at ss
Nup_pc up_x ref up_s vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Nup_nr up_x rst vss vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins: pulls the heavier up_x low inside the reset pulse
Nup_py up_y up_x vdd vdd pmos_lvt l=20n nfin=8 asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf} $ 8 fins: up_y now carries the 40 fins of pq and nq, five times the old 8
Nup_nc up_y ref up_n vss nmos_lvt l=20n nfin=32 asej={32*ajf} adej={32*ajf} psej={32*pjf} pdej={32*pjf} $ 32 fins: 5.7 mV of sigma against 16 mV at 4 fins, where it gave 0.35 ps over the tap slope
Nup_nx up_n up_x vss vss nmos_lvt l=20n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf} $ 16 fins: half of nc keeps up_x light, and the stack still pulls harder than at 4/4
Nup_pq up_q up_y vdd vdd pmos_lvt l=20n nfin=32 asej={32*ajf} adej={32*ajf} psej={32*pjf} pdej={32*pjf} $ 32 fins: its offset over the up_y slope was 0.35 ps at 4 fins
Nup_nq up_q up_y vss vss nmos_lvt l=20n nfin=8 asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf} $ 8 fins: only resets up_q, and keeps up_y light
Nup_pk up_y up_q vdd vdd pmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ weak: rvt 40 nm gives 21 uA a fin against 39 uA for the lvt pull-up (gmid.csv, tt, 0.7 V)
Nup_nk up_y up_q vss vss nmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* fb edge flop (down)
Ndn_pr dn_s rst vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ as above
Ndn_pc dn_x fb dn_s vdd pmos_lvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ndn_nr dn_x rst vss vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ as above
Ndn_py dn_y dn_x vdd vdd pmos_lvt l=20n nfin=8 asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf} $ as above
Ndn_nc dn_y fb dn_n vss nmos_lvt l=20n nfin=32 asej={32*ajf} adej={32*ajf} psej={32*pjf} pdej={32*pjf} $ as above
Ndn_nx dn_n dn_x vss vss nmos_lvt l=20n nfin=16 asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf} $ as above
Ndn_pq dn_q dn_y vdd vdd pmos_lvt l=20n nfin=32 asej={32*ajf} adej={32*ajf} psej={32*pjf} pdej={32*pjf} $ as above
Ndn_nq dn_q dn_y vss vss nmos_lvt l=20n nfin=8 asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf} $ as above
Ndn_pk dn_y dn_q vdd vdd pmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Ndn_nk dn_y dn_q vss vss nmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* reset once both edges are in
* Both orders of the NOR stack are used, so ref and fb see the same load. The reset rises
* through the delay but falls with the NOR, which leaves the mutex time to resolve without
* blinding the front end for the next edge at the slow corner.
Nrs_pu rs_s up_y vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nrs_pd rs_a dn_y rs_s vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nrs_qd rs_t dn_y vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nrs_qu rs_a up_y rs_t vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nrs_nu rs_a up_y vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nrs_nd rs_a dn_y vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nrs_pb rs_b rs_a vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nrs_nb rs_b rs_a vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nrs_pc rs_c rs_b vdd vdd pmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ rvt: 15 ps into 0.5 fF at tt (inverter_delay.csv) sets most of the reset delay
Nrs_nc rs_c rs_b vss vss nmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nrs_pa rs_n rs_a vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nrs_pg rs_n rs_c vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nrs_na rs_n rs_a rs_m vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nrs_ng rs_m rs_c vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nrs_pe rst rs_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nrs_ne rst rs_n vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* mutex
Nmu_pq gu up_q vdd vdd pmos_lvt l=20n nfin=32 asej={32*ajf} adej={32*ajf} psej={32*pjf} pdej={32*pjf} $ 32 fins: at 4 fins each input device moved the flip by about 0.25 ps a sigma
Nmu_pg gu gd vdd vdd pmos_lvt l=20n nfin=32 asej={32*ajf} adej={32*ajf} psej={32*pjf} pdej={32*pjf}
Nmu_nq gu up_q mu_s vss nmos_lvt l=20n nfin=32 asej={32*ajf} adej={32*ajf} psej={32*pjf} pdej={32*pjf}
Nmu_ng mu_s gd vss vss nmos_lvt l=20n nfin=32 asej={32*ajf} adej={32*ajf} psej={32*pjf} pdej={32*pjf}
Nmd_pq gd dn_q vdd vdd pmos_lvt l=20n nfin=32 asej={32*ajf} adej={32*ajf} psej={32*pjf} pdej={32*pjf}
Nmd_pg gd gu vdd vdd pmos_lvt l=20n nfin=32 asej={32*ajf} adej={32*ajf} psej={32*pjf} pdej={32*pjf}
Nmd_nq gd dn_q md_s vss nmos_lvt l=20n nfin=32 asej={32*ajf} adej={32*ajf} psej={32*pjf} pdej={32*pjf}
Nmd_ng md_s gu vss vss nmos_lvt l=20n nfin=32 asej={32*ajf} adej={32*ajf} psej={32*pjf} pdej={32*pjf}

* metastability filter
Nfl_p late_g gu gd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nfl_n late_g gu vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nfe_p early_g gd gu vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nfe_n early_g gd vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* reset input
Nrb_p rstb rst_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nrb_n rstb rst_n vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* late edge catcher
* The same edge flop as the front end: a grant edge sets it, clr clears it, and a grant
* still high after the clear can't set it again.
Ncl_pr cl_s clr vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Ncl_pg cl_x late_g cl_s vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Ncl_nr cl_x clr vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Ncl_px cl_y cl_x vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Ncl_ng cl_y late_g cl_n vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins: a 30 ps grant at 0.1 ps of phase error must still flip the catcher
Ncl_nx cl_n cl_x vss vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Ncl_pq late_c cl_y vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Ncl_nq late_c cl_y vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Ncl_pk cl_y late_c vdd vdd pmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ weak, as in the front end
Ncl_nk cl_y late_c vss vss nmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* early edge catcher
Nce_pr ce_s clr vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nce_pg ce_x early_g ce_s vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nce_nr ce_x clr vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nce_px ce_y ce_x vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nce_ng ce_y early_g ce_n vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ as above
Nce_nx ce_n ce_x vss vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nce_pq early_c ce_y vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nce_nq early_c ce_y vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nce_pk ce_y early_c vdd vdd pmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nce_nk ce_y early_c vss vss nmos_rvt l=40n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* sampling clock
* clk_logic comes about 75 ps after ref at tt from the divider. The extra 75 ps puts the
* sample after the latest grant of the cycle (a metastable one, about 100 ps after ref) and
* the clear before the earliest grant of the next cycle, at every corner.
Nk1_p ck1 clk_logic vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nk1_n ck1 clk_logic vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nk2_p ck2 ck1 vdd vdd pmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ rvt with 1.2 fF: about 21 ps at tt (inverter_delay.csv, 1/1 rvt into 1 fF)
Nk2_n ck2 ck1 vss vss nmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nk3_p ck3 ck2 vdd vdd pmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nk3_n ck3 ck2 vss vss nmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nk4_p cks ck3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins: drives two flops and the pulse chain, 10 ps into 1 fF at tt (inverter_delay.csv)
Nk4_n cks ck3 vss vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}

* catcher clear pulse, about 30 ps wide, forced on while rst_n is low
Np1_p pa cks vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Np1_n pa cks vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Np2_p pb pa vdd vdd pmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Np2_n pb pa vss vss nmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Np3_p pc pb vdd vdd pmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Np3_n pc pb vss vss nmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Np4_p pd pc vdd vdd pmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Np4_n pd pc vss vss nmos_rvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Ncr_pr clr rst_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Ncr_pa cr_s pa vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2-fin stack so clr rises as fast as a 1-fin inverter
Ncr_pd clr pd cr_s vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Ncr_nr clr rst_n cr_n vss nmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Ncr_na cr_n pa vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Ncr_nd cr_n pd vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* late sampling flop
Nsl_pd sl_s late_c vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsl_pc sl_x cks sl_s vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsl_nd sl_x late_c vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsl_pp sl_y cks vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsl_nx sl_y sl_x sl_m vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsl_nc sl_m cks vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsl_py sl_q sl_y vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsl_nk sl_q cks sl_o vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nsl_ny sl_o sl_y vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nol_pr ol_s rstb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2-fin stack: the flag drives cw_route and the logic input
Nol_pq late sl_q ol_s vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Nol_nq late sl_q vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nol_nr late rstb vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* early sampling flop
Nse_pd se_s early_c vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nse_pc se_x cks se_s vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nse_nd se_x early_c vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nse_pp se_y cks vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nse_nx se_y se_x se_m vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nse_nc se_m cks vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nse_py se_q se_y vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nse_nk se_q cks se_o vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Nse_ny se_o se_y vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Noe_pr oe_s rstb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ as above
Noe_pq early se_q oe_s vdd pmos_lvt l=20n nfin=2 asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf}
Noe_nq early se_q vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}
Noe_nr early rstb vss vss nmos_lvt l=20n nfin=1 asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}

* delay loads
Cd_ck2 ck2 vss {1.2f * c_spread}
Cd_ck3 ck3 vss {1.2f * c_spread}
Cd_pb pb vss {0.5f * c_spread}

* wire loads
Cw_ce_n ce_n vss {cw_local}
Cw_ce_s ce_s vss {cw_local}
Cw_ce_x ce_x vss {cw_local}
Cw_ce_y ce_y vss {cw_local}
Cw_ck1 ck1 vss {cw_local}
Cw_ck2 ck2 vss {cw_local}
Cw_ck3 ck3 vss {cw_local}
Cw_cks cks vss {cw_local}
Cw_cl_n cl_n vss {cw_local}
Cw_cl_s cl_s vss {cw_local}
Cw_cl_x cl_x vss {cw_local}
Cw_cl_y cl_y vss {cw_local}
Cw_clr clr vss {cw_local}
Cw_cr_n cr_n vss {cw_local}
Cw_cr_s cr_s vss {cw_local}
Cw_dn_n dn_n vss {cw_local}
Cw_dn_q dn_q vss {cw_local}
Cw_dn_s dn_s vss {cw_local}
Cw_dn_x dn_x vss {cw_local}
Cw_dn_y dn_y vss {cw_local}
Cw_early_c early_c vss {cw_local}
Cw_early_g early_g vss {cw_local}
Cw_gd gd vss {cw_local}
Cw_gu gu vss {cw_local}
Cw_late_c late_c vss {cw_local}
Cw_late_g late_g vss {cw_local}
Cw_md_s md_s vss {cw_local}
Cw_mu_s mu_s vss {cw_local}
Cw_oe_s oe_s vss {cw_local}
Cw_ol_s ol_s vss {cw_local}
Cw_pa pa vss {cw_local}
Cw_pb pb vss {cw_local}
Cw_pc pc vss {cw_local}
Cw_pd pd vss {cw_local}
Cw_rs_a rs_a vss {cw_local}
Cw_rs_b rs_b vss {cw_local}
Cw_rs_c rs_c vss {cw_local}
Cw_rs_m rs_m vss {cw_local}
Cw_rs_n rs_n vss {cw_local}
Cw_rs_s rs_s vss {cw_local}
Cw_rs_t rs_t vss {cw_local}
Cw_rst rst vss {cw_local}
Cw_rstb rstb vss {cw_local}
Cw_se_m se_m vss {cw_local}
Cw_se_o se_o vss {cw_local}
Cw_se_q se_q vss {cw_local}
Cw_se_s se_s vss {cw_local}
Cw_se_x se_x vss {cw_local}
Cw_se_y se_y vss {cw_local}
Cw_sl_m sl_m vss {cw_local}
Cw_sl_o sl_o vss {cw_local}
Cw_sl_q sl_q vss {cw_local}
Cw_sl_s sl_s vss {cw_local}
Cw_sl_x sl_x vss {cw_local}
Cw_sl_y sl_y vss {cw_local}
Cw_up_n up_n vss {cw_local}
Cw_up_q up_q vss {cw_local}
Cw_up_s up_s vss {cw_local}
Cw_up_x up_x vss {cw_local}
Cw_up_y up_y vss {cw_local}
Cw_early early vss {cw_route}
Cw_late late vss {cw_route}
.ends cacsam_bbpd
