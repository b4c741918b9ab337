* Cacsam analog IP: line, tracking DAC, output buffers, detector, sampler, divider and reset
* Needs cacsam_line.sp and the leaf cells in the same deck.

.subckt cacsam_analog clk_inp clk_inn c0 c1 c2 c3 c4 c5
+ m1 m2 m3 m4 m5 m6 m7 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk_fast
+ oe1 oe2 oe3 oe4 oe5 oe6 oe7 oe8 rst_n_in ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ early late snap1 snap2 snap3 snap4 snap5 snap6 snap7 snap8 clk_logic por_n vdd vss

* line
Xline clk_inp clk_inn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+ c0 c1 c2 c3 c4 c5 m1 m2 m3 m4 m5 m6 m7 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ vtrkp vtrkn vdd vss cacsam_line

* tracking DAC
Xdac trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk_fast vtrkp vtrkn vdd vss cacsam_track_dac

* output buffers
Xob0 t0p t0n vdd tap0 out0 vdd vss cacsam_outbuf
Xob1 t1p t1n oe1 tap1 ph1 vdd vss cacsam_outbuf
Xob2 t2p t2n oe2 tap2 ph2 vdd vss cacsam_outbuf
Xob3 t3p t3n oe3 tap3 ph3 vdd vss cacsam_outbuf
Xob4 t4p t4n oe4 tap4 ph4 vdd vss cacsam_outbuf
Xob5 t5p t5n oe5 tap5 ph5 vdd vss cacsam_outbuf
Xob6 t6p t6n oe6 tap6 ph6 vdd vss cacsam_outbuf
Xob7 t7p t7n oe7 tap7 ph7 vdd vss cacsam_outbuf
Xob8 t8p t8n oe8 tap8 ph8 vdd vss cacsam_outbuf

* Buffer 0 is always on and carries the same 10 fF as an ADC input, so out0 matches ph8
Cdummy_out0 out0 vss {10f * c_spread}

* Tap load dummies. tap0 drives the detector's ref input (4 p and 32 n lvt fins), the
* sampler's clock inverter (4+4 lvt) and the divider's clock gates (4 rvt p, 4 lvt n), so
* tap8 gets gate-only devices up to the same 8 p lvt, 40 n lvt and 4 p rvt fins. A lighter
* tap8 would lead tap0 and show up directly as static phase error. Taps 1 to 7 carry one
* sampler input (1+1) and gate-only devices up to 8 p lvt, 33 n lvt and 4 p rvt fins: the
* detector's 32-fin inputs have their sources on a stack node that follows the gate, so they
* load a tap less than grounded gates. With 40 n lvt fins on taps 1 to 7 their buffers came
* 0.27 ps later than buffers 0 and 8 in the nominal whole-IP run at tt, 0.15 ps at 37 and
* 0.03 ps at 34 (about 0.04 ps a fin), so 33.
Ndummy_p1 vdd tap1 vdd vdd pmos_lvt l=20n nfin=7 asej={7*ajf} adej={7*ajf} psej={7*pjf} pdej={7*pjf}
Ndummy_n1 vss tap1 vss vss nmos_lvt l=20n nfin=32 asej={32*ajf} adej={32*ajf} psej={32*pjf} pdej={32*pjf}
Ndummy_r1 vdd tap1 vdd vdd pmos_rvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ndummy_p2 vdd tap2 vdd vdd pmos_lvt l=20n nfin=7 asej={7*ajf} adej={7*ajf} psej={7*pjf} pdej={7*pjf}
Ndummy_n2 vss tap2 vss vss nmos_lvt l=20n nfin=32 asej={32*ajf} adej={32*ajf} psej={32*pjf} pdej={32*pjf}
Ndummy_r2 vdd tap2 vdd vdd pmos_rvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ndummy_p3 vdd tap3 vdd vdd pmos_lvt l=20n nfin=7 asej={7*ajf} adej={7*ajf} psej={7*pjf} pdej={7*pjf}
Ndummy_n3 vss tap3 vss vss nmos_lvt l=20n nfin=32 asej={32*ajf} adej={32*ajf} psej={32*pjf} pdej={32*pjf}
Ndummy_r3 vdd tap3 vdd vdd pmos_rvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ndummy_p4 vdd tap4 vdd vdd pmos_lvt l=20n nfin=7 asej={7*ajf} adej={7*ajf} psej={7*pjf} pdej={7*pjf}
Ndummy_n4 vss tap4 vss vss nmos_lvt l=20n nfin=32 asej={32*ajf} adej={32*ajf} psej={32*pjf} pdej={32*pjf}
Ndummy_r4 vdd tap4 vdd vdd pmos_rvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ndummy_p5 vdd tap5 vdd vdd pmos_lvt l=20n nfin=7 asej={7*ajf} adej={7*ajf} psej={7*pjf} pdej={7*pjf}
Ndummy_n5 vss tap5 vss vss nmos_lvt l=20n nfin=32 asej={32*ajf} adej={32*ajf} psej={32*pjf} pdej={32*pjf}
Ndummy_r5 vdd tap5 vdd vdd pmos_rvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ndummy_p6 vdd tap6 vdd vdd pmos_lvt l=20n nfin=7 asej={7*ajf} adej={7*ajf} psej={7*pjf} pdej={7*pjf}
Ndummy_n6 vss tap6 vss vss nmos_lvt l=20n nfin=32 asej={32*ajf} adej={32*ajf} psej={32*pjf} pdej={32*pjf}
Ndummy_r6 vdd tap6 vdd vdd pmos_rvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ndummy_p7 vdd tap7 vdd vdd pmos_lvt l=20n nfin=7 asej={7*ajf} adej={7*ajf} psej={7*pjf} pdej={7*pjf}
Ndummy_n7 vss tap7 vss vss nmos_lvt l=20n nfin=32 asej={32*ajf} adej={32*ajf} psej={32*pjf} pdej={32*pjf}
Ndummy_r7 vdd tap7 vdd vdd pmos_rvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}
Ndummy_p8 vdd tap8 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Ndummy_n8 vss tap8 vss vss nmos_lvt l=20n nfin=7 asej={7*ajf} adej={7*ajf} psej={7*pjf} pdej={7*pjf}
Ndummy_r8 vdd tap8 vdd vdd pmos_rvt l=20n nfin=4 asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf}

* detector, sampler, divider, reset
Xbbpd tap0 tap8 clk_logic por_n early late vdd vss cacsam_bbpd
Xsampler tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 clk_logic
+ snap1 snap2 snap3 snap4 snap5 snap6 snap7 snap8 vdd vss cacsam_sampler
Xdiv tap0 clk_logic vdd vss cacsam_div4
Xbias rst_n_in por_n vdd vss cacsam_bias

.ends cacsam_analog
