# Kick shifts buried in numerical scatter

The jitter bench measures each node's timing sensitivity by injecting a small charge in one reference cycle and reading how far the tap 8 crossing moves against the unkicked cycles beside it. With 0.02 fC kicks the shifts are 20 to 500 fs, so the crossing must repeat from one cycle to the next to about 10 fs. Without kicks it does: a 24-cycle run of the line at ss_0v665_105c (coarse 9, fine 95, 2.5 ps largest step) drifted smoothly by about 10 fs a cycle once settled. The first kick runs did not, and each fix below was a separate run at the same corner and codes.

| Attempt | Run | Scatter of the unkicked cycles | What it showed |
|---|---|---|---|
| 1 | kicks of 0.02 fC at any time, 2.5 ps largest step, vddl from the header | 185 fs about a straight line | a kick's breakpoints moved the time grid under the edges that followed it |
| 2 | every breakpoint (input edges, kick corners, supply steps) on a 5 ps lattice | 70 to 140 fs | the mean vddl now wandered by 0.1 to 0.2 mV from cycle to cycle, about 1 ps/mV at tap 8 |
| 3 | vddl held by an ideal source at its settled level | 20 to 70 fs, but shifts of one mid-node kick of 21 and 8 fs at 0.02 fC and 91 fs at twice the charge | the default reltol of 1e-3 leaves a timing error that changes with every step sequence |
| 4 | reltol 1e-4 in the kick run | 21 to 42 fs at tap 8, 40 to 75 fs at out8 | shifts per fC agree within 15% at one, two and four times the charge on the line |
| 5 | the tap 8 buffer alone, its rails replaying one period of the line's tap 8 rails, 0.5 ps largest step | under 0.01 fs at out8 | the buffer's shifts are smooth along each edge and linear within 2% |

The wander of attempt 2 is an integration error of about 0.1% of the charge that the line draws through the header in a cycle (125 fC at ss), which the 1 pF decoupling turns into 0.1 mV. It is not physical: a 0.02 fC kick moves vddl by 20 µV. The bench therefore holds vddl with an ideal source in its kick run only, at the level that the header settles to in the operating-point run, and measures the line's delay sensitivity to vddl by stepping that source by 10 mV each way. The header's own noise enters through .noise of the header instead.

Two more settings were tried on attempt 3's circuit. A reltol of 1e-5 gave the same consistency as 1e-4 at 3.7 times the CPU time. A 1 ps largest step skipped the later kick pulses altogether, with no error from ngspice, so the bench now integrates every kick source's current over its pulse and fails if any kick injected more than 2% away from its charge.

Attempt 5 answers the buffer's part. In the whole line's run, every buffer kick that started about 20 ps before the out8 crossing moved out8 by about −0.6 ps whatever its node and charge, so the linearity check failed at 38 to 45% at tt and ss. The out8 edge takes about 15 ps, three steps of 5 ps, so where the steps fall on it decides its crossing. The buffer now has a run of its own, which costs about a CPU minute, and the line's run carries only the line's kicks.

Some things are left as they are. The line keeps drifting by 10 to 30 fs a cycle for about ten cycles after the start, so the first ten cycles carry no kicks. A negative kick read 1.3 to 1.6 times the shift of a positive one of the same size at every setting above, while positive kicks of one, two and four times the charge agreed, so the bench uses positive kicks only and checks linearity with twice the charge. A shift that grows with the square of the charge is off at the nominal kick by as much as the check reports, so the bench fails a run whose worst linearity error exceeds 30%, and that is also the error its sensitivities may carry. The worst seen at the nominal charge was 25% at the steepest point of the complementary output rail at tt.

At ff_0v735_m40c the line's kicks are not yet good enough. The run at coarse 44 (`python3 benches/jitter.py --corner ff_0v735_m40c`) had a floor of 24 fs at tap 8, but the shifts along a node's edge went up and down by 100 to 300 fs, and stage 0's falling mid node read the wrong sign, so the bench failed its sign check. The line's edges are faster there, and the 5 ps lattice is probably as coarse for them as it was for the buffer at the other corners. A run of one stage on a finer lattice, like the buffer's, is the next thing to try. Until then sign-off runs the estimate at ss_0v665_105c only, where the row is judged, and at tt and ff the bench prints the lock point alone.

## Linearity on the flank of a sensitivity

With the tracking element the line locks at coarse 0 at ss, and the first jitter bench run there (`python3 benches/jitter.py --corner ss_0v665_105c` at 89e9bd2) failed with "the kick shifts are 36.4% off linear". The check then took one kick of twice the charge at the middle kick time of the stage's outn, 480 ps after the source edge, on the steep flank after its peak at 465 ps. The baseline scatter at tap 8 was 66 fs, against 42 fs on the line before the element. A run of the same line with only kicks on outn, each repeated in its own cycle between plain ones, read 137 and 171 fs for the two nominal kicks at 480 ps and 175 and 184 fs a unit for the two larger ones. At 465 ps the four read 231, 242, 239 and 233 fs a unit, and at 450 ps 124, 123, 126 and 123 fs. The charge was linear, and the flank's own kicks scattered by 30 fs on the 5 ps lattice.

The larger kicks now go at every kick time of their node, and the check is made at the node's sensitivity peak, where a kick carries the most variance and its time on the lattice matters least. The bench prints the worst over all kick times beside it (kick_linearity_any_time_pct). The limit of 30% is unchanged. The run at c956247 gives 1.528% at the peaks and 199% at any time, the latter on a flank kick whose nominal shift is a few tens of femtoseconds.

That run locks at coarse 0, fine 89 with the DAC at 512 and gives rj_ps = 0.3331 ps, well under the 0.6 ps row and the 0.45 ps stretch. Its sources and their shares of the band's variance:

| Source | rj (ps) | Share |
|---|---|---|
| entry stage 2 and stages 0 to 8 | 0.3099 | 86.6% |
| output buffer | 0.0817 | 6.0% |
| entry stage 1 | 0.0757 | 5.2% |
| vddl | 0.0425 | 1.6% |
| tracking DAC, thermal noise of 15.0 kΩ into 3.10 pF a node at ss | 0.0250 | 0.6% |
