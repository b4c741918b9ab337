# Line bench at ff, 0.665 V, 105 °C: the top code loses its edge at 2 GHz

At the crossing ff_0v665_105c the line bench stopped with "line_band: no edge passes the line at codes [(63, 127), (63, 127)]". Every coarse code at fine 0 passed a 2 GHz input (coarse 63 at fine 0 gave 778.6 ps), so the bench took (63, 127) at 2 GHz as well. At fine 127 the low supply and the hot end pull vddl down far enough that the top code's mid nodes no longer swing fully within half a 500 ps period, and the code has no delay at 2 GHz. The line itself works. Nothing at the locked corners takes this path, because at tt and ss some fine-0 code is lost at 2 GHz and the top code is measured at 1 GHz, while at ff_0v735_m40c (63, 127) passes at 2 GHz (687.2 ps).

Fix, local to the bench: where the band run loses (63, 127), the bench measures it alone at 1 GHz, or at 0.5 GHz where that is still too fast, as it already does after a lost fine-0 code, and prints the period in delay_max_period_ps. The locked corners run exactly as before.

| Attempt | Run | Outcome |
|---|---|---|
| 1 | `python3 benches/crossings.py run ff_0v665_105c/line` at 9764b90 | bench failed at the band run, 12.0 minutes of wall time |
