# Fine range against the coarse step across corners

The first header (rvt at 240 nm, 127 always-on units) gave 41 ps of fine range at ss but only 3.2 ps at ff, both at coarse 8. That comparison was misleading. Coarse 8 is the ss lock band, while the ff lock band sits near coarse 46, where the line draws far more current. The header drop is the line current over the header conductance, so the fine range must be compared at each corner's own band.

On an ideal vddl (development runs of the line bench, transistors, 2 GHz) the line drew 289 uA at coarse 9 at ss with vddl at 0.625 V and 672 uA at coarse 42 at ff with vddl at 0.695 V. Lowering vddl by 40 mV from there lengthened the line by 7.3 % at ss and 5.4 % at ff. A 1-fin rvt header unit at 64 nm passes 38.7 uS at ss and 119 uS at ff with 50 mV across it. The drop per unit of header conductance is therefore 1.3 times larger at ss and the delay 1.35 times more sensitive to it, which predicts 1.8 times more fine range in picoseconds at ss. The line bench measured 67.7 ps at ss and 37.3 ps at ff, also 1.8 times. The coarse step at the band is 2.7 times larger at ss (20.6 ps against 7.6 ps), so the slow corner, not the fast one, has the fewest coarse steps of fine range. The header was sized for ss, and ff then gets about 1.5 times as many steps.

The fine step can't stay under 1.0 ps over the whole fine range at ss with a header alone. Three coarse steps at ss need vddl to move from about 0.625 V to 0.55 V, so the conductance at fine 127 must be about a third of that at fine 0. Equal thermometer units then change the drop as 1/G^2, and the delay becomes more sensitive as vddl falls. With 64 always-on units the step at ss grows from 0.08 ps at fine 0 to 2.0 ps at fine 127. More always-on units flatten the curve but cut the range in proportion. A static model fitted to the ideal-vddl runs, which came out about 10 % below the measured range at 64 units, gave about 2.2 coarse steps at ss with 80 units and 1.7 with 96. The segments can't be graded either, because the decoding needs every segment to equal sixteen units.

What was kept: 64 always-on units of rvt at 64 nm. The loop tracks at most two coarse steps above fine 0 at the band, and over that part of the range the largest step at ss is 0.74 ps. The top third of the range is headroom, with steps up to 2.0 ps at ss, 1.5 ps at tt and 1.0 ps at ff. A flat fine step over the whole range would need a second control, such as a small fine capacitor bank in the stages.
