# Element's DC current through the DAC's resistance

The first loop runs with the element at DAC code 512 started vtrkp and vtrkn at the DAC's own levels. Over the 60 ns after the start-up both nodes fell steadily, by 5.0 and 6.7 mV at tt (vtrkp from 0.3494 to 0.3443 V), while the phase error ran 9.5 ps early from the first cycle. The fall is not settling from the start. With vtrkp and vtrkn held by ideal sources at 0.3494 and 0.3496 V, coarse 8 and fine 76, the element draws a steady 121 nA from vtrkp and 124 nA from vtrkn once the line has run for about 60 ns (122.1 and 123.0 nA at 30 ns, 121.4 and 123.9 nA at 120 ns), and the DAC's 100 kOhm turns that into about 12 mV below its levels, which its 137 ns approaches over far more than a run.

The current is not a small leakage that a first-order correction removes. It changes with the codes (68 and 158 nA at coarse 9, fine 69) and steeply with the levels: at coarse 9 the current drawn from vtrkp grew from 102 to 159 nA when vtrkp fell by 7 mV and vtrkn by 16 mV, while the one from vtrkn fell from 152 to 55 nA. A start at the DAC's levels moved by the current measured there left tap 8 drifting by -1.38 ps over the run's window at tt (vtrkp -1.6 mV, vtrkn +3.1 mV), and a start after two Newton steps on the measured conductance overshot to +1.47 ps (vtrkp +1.0 mV, vtrkn -3.0 mV). Both are far over the tenth of the static phase error's 3 ps that a settled start allows. The line deck's currents are taken with stiff nodes, while in the IP the nodes ripple behind 1 pF, and the two runs' drifts put the IP's balance between the two starts, so the stiff-node current is itself off by some tens of nanoamperes.

The bench now starts the element at the DAC's levels moved by the current that the line deck measures at the lock codes after 24 periods, holds both nodes there through the start-up, and fails when tap 8's drift over the window exceeds 0.3 ps, which it does at tt. A settled start at this output resistance would need a whole-IP run of several microseconds. The offset and its change with the codes both scale with the DAC's output resistance, so a DAC of about a tenth of the resistance with ten times the capacitor would keep the 137 ns and should take the drift to about 0.15 ps (not simulated).

## With the DAC without a filter resistor

The ladder's 13 kOhm now drives each node straight into 2.8 pF (failure note: Element's DC current through the DAC's filter resistor), so the same currents give about a seventh of the offset. The first runs kept the start at the DAC's levels moved by the line deck's currents (tt at cb91928, ss and ff at 6c80463, `python3 benches/loop.py --corner C`, schematic).

| Figure | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|
| Lock codes at DAC 512 | coarse 13, fine 84 | coarse 0, fine 89 | coarse 36, fine 86 |
| Line's delay per volt, vtrkp and vtrkn | 337.9, −211.8 ps/V | 521.2, −288.5 ps/V | 294.4, −273.3 ps/V |
| Current drawn from vtrkp and vtrkn on the line deck | 59.3, 65.7 nA | 41.7, 18.1 nA | 182.7, −69.5 nA |
| Start below the DAC's levels | 0.77, 0.86 mV | 0.62, 0.27 mV | 2.02, −0.77 mV |
| Drift of vtrkp and vtrkn over the window | +0.220, +0.534 mV | +0.212, −0.419 mV | +1.765, −0.450 mV |
| Tap 8's drift over the window (limit 0.3 ps) | −0.071 ps | +0.088 ps | +0.606 ps |
| Window | 66.8 ns | 60.5 ns | 56.5 ns |

At ff the start was wrong. That run holds lock with no step, and vtrkp's per-cycle means follow an exponential of 37.9 ns, close to the DAC's own 35.3 ns, toward about 0.2 mV above the DAC's level. The whole IP therefore puts about 18 nA into vtrkp, where the line deck's stiff nodes draw 183 nA from it. At tt and ss the step's own code change moves the currents, and the drift does not show the start's error as clearly.

The bench now starts the element at the DAC's own levels. The offset that the currents make through 13 kOhm is a millivolt or two, and the line's delay moves the opposite way on the two nodes, so the drift stays small. The runs at c682200 (tt and ff) and at a54cd82 (ss) read:

| Figure | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|
| Drift of vtrkp and vtrkn over the window | −0.571, −0.828 mV | −0.488, −0.537 mV | +0.077, +0.212 mV |
| Tap 8's drift over the window (limit 0.3 ps) | −0.086 ps | −0.099 ps | −0.035 ps |
| Window | 69.0 ns | 60.5 ns | 56.5 ns |

## After the logic's release wait

With PLACE_TARGET 896 the clean-clone run at 019579d drifted by 0.4288 ps at tt from a start at the DAC's own levels. At tt the bench's placement ends at coarse 0, and tracking takes the DAC down to 839. In the IP the logic releases the fast path and keeps the outputs gated for SETTLE_CYCLES (200 ns at 2 GHz) before any output opens. So an attempt on a side branch emulated that wait on the line deck, at the transistor run's preset codes with the transistor DAC behind both nodes and its fast path closed for 20 ns, then released for the logic's wait. The whole-IP run then started at the nodes' means over the last four periods. The run was `python3 benches/loop.py --corner tt_0v70_25c` at 01f85be on that branch (schematic).

| Figure | Value |
|---|---|
| Lock codes, DAC | coarse 0, fine 19 (preset fine 30), DAC 839 |
| Line's delay per volt, vtrkp and vtrkn | 399.6, −420.9 ps/V |
| Current drawn on the line deck with stiff nodes, vtrkp and vtrkn | 172.8, 48.5 nA |
| Start below the DAC's levels after the 200 ns wait | 0.013, 0.026 mV |
| Drift of vtrkp and vtrkn over the window | −0.599, −1.573 mV |
| Tap 8's drift over the window (limit 0.3 ps) | +0.424 ps |
| Window | 107.6 ns |
| locked, phase_error_ps, power_mw, step_error_pct | 1, 0.0196, 1.929, 6.571 |

The wait does not explain the drift. On the line deck the free nodes settle to within 0.03 mV of the DAC's own levels, so the element draws only 1 to 2 nA there, and the emulated start is the old start. The stiff-node current of 173 nA mostly comes from holding a rippling node with an ideal source. The whole IP, started at the same levels, pulls vtrkn down by 1.6 mV in 108 ns, which needs about 130 nA drawn from vtrkn. That current shows only on the whole-IP deck, at the same codes and the same largest time step. Candidates are the whole IP's own time steps, which the element's apparent current follows (failure note: Element's DC current through the DAC's filter resistor), and the parts that the line deck leaves out (the DAC on vdd_dac, the code lines from the bridges). A whole-IP run at a 1 ps largest time step separates the first from the rest: `python3 benches/loop.py --corner tt_0v70_25c --max-step-ps 1` at 9753e12 (schematic, 38.80 CPU minutes) read vtrkp and vtrkn drifting by −0.614 and −1.585 mV and tap 8 by +0.4224 ps over the same 107.6 ns window, against +0.4288 ps at 3 ps. The time step is therefore not the cause, and the current comes from what the whole IP has and the line deck lacks. The emulated wait adds about 17 CPU minutes at tt without moving the start, so it was not merged. loop_element_drift stays unmet at tt with +0.424 ps at DAC 839. At ss and ff the same bench reads −0.072 ps (DAC 571) and +0.011 ps (DAC 896), `python3 benches/loop.py --corner C` at c38b3e8 and ae70e27 (schematic).
