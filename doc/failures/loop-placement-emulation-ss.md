# Loop bench's placement emulation at ss with PLACE_TARGET 896

The loop bench emulates the logic's placement from line-deck runs. It used to probe coarse 0 at fine 16 with the DAC at the placement's top code, and if the line there passed T it followed tracking down in eight levels 32 codes apart. With PLACE_TARGET 896 the line at ss, coarse 0 and DAC 896 is far longer than T and loses its swing, so the bench stopped with "the line at coarse 0 loses its swing with the DAC at 896" (clean-clone CI run at 019579d). The jitter bench takes its lock point from the same code and stopped there too. The logic itself stops the placement at coarse 0 near DAC 576 to 640 on the line bench, and the eight levels below 896 would not reach that.

## Fix

Where the probe at the top code is past T or has lost its swing, the bench now follows the climb itself. Coarse 0 is run at fine 0 after each rise of PLACE_STEP from the reset's code 0, and the placement ends at the first rise after which coarse 0 is longer than T. Tracking is then followed down from there. A rise that loses the line before any passes T fails the bench, because the logic would read it as lost edges. With the placement ended at coarse 0, the band is coarse 0's fine sweep alone. The first attempt still probed coarse codes 0 to 60 for the band, and at DAC 571 every code above 0 lost its swing ("a coarse curve needs two or more measured codes").

At ss the climb ends at the rise to DAC 640, and tracking takes the DAC down to 571. The lock is at coarse 0, fine 18, with 3.6 ps of fine range below it and 95.5 ps above. `python3 benches/loop.py --corner ss_0v665_105c` at c38b3e8 (schematic, transistors, 16.77 CPU minutes) then gave:

| Figure | Value |
|---|---|
| locked | 1 |
| phase_error_ps | 0.02453 |
| tap8_drift_ps (limit 0.3) | −0.07199 |
| step_error_pct (model_agreement, limit 20) | 10.41 |
| power_mw | 1.594 |

`python3 benches/jitter.py --corner ss_0v665_105c` at the same commit reads the same lock (coarse 0, fine 18, DAC 571) and rj_ps 0.3012 against 0.6 ps, in 6.25 CPU minutes.
