# Element's charge moved by the boot's start from zero volts

The glitch bench boots the whole IP once a corner from zero volts and starts every event from the boot's end. With the tracking element in every stage, vtrkp and vtrkn sit behind the DAC's slow path (about 137 ns) whenever an output is open, and each event prints how far they drift over its window and what that does to tap 8 (design review R39).

## Cause

The first run with the element (`python3 benches/glitch.py --corner tt_0v70_25c --jobs 2 --boot-dac 0` at 4d89c2e, transistors, schematic, the DAC held at code 0 by the logic on main) started vtrkp and vtrkn at the DAC's levels with an `.ic`, as before. The line's start-up from zero volts then moved the element's charge onto both nodes. At the boot's end vtrkp read 19.2 mV and vtrkn 677.4 mV, against 0 and 699.3 mV from the DAC, and every event watched them relax:

| Event | Window | vtrkp drift | vtrkn drift |
|---|---|---|---|
| reset | 12.2 ns | −9.7 mV | +13.8 mV |
| modes | 42.2 ns | −14.4 mV | +16.1 mV |
| stop_high, stop_low | 28.2 ns | −15.8 mV | +17.8 mV |
| enables | 24.3 ns | −8.2 mV | +9.0 mV |

At code 0 the element barely acts (10 ps/V at the boot's codes), so tap 8 moved by 0.17 ps at most. At code 511 the same run's line sweep read 3600 ps/V at coarse 16 and fine 110, so the same drift would have moved tap 8 by tens of ps, against 0.3 ps for the DAC step event. On main the logic opened the DAC's fast path only while its outputs were gated, which in the boot on the wrapper's clock lasts well under a nanosecond, and the fast path's own time constant is about 14 ns, so it could not have taken the offset out within the boot anyway.

## Fix

A run from zero volts (the boot and the gated coarse steps) now holds vtrkp and vtrkn at the DAC's levels through 1 Ω until 2.0 ns (`Bhold_p`, `Bhold_n` in benches/glitch.sp), while the line starts up. The wrapper stops the boot clock once the logic has loaded the preset codes with the outputs gated, so the logic keeps the DAC's fast path closed until 2.2 ns, and only then runs the boot's lock. The hold is part of the bench's start, like the `.ic` it extends, and it is released before anything is measured.

The boot at tt made again on the fix (coarse 16, fine 110, code 0, at 3e60b86) ended with vtrkp at 0.10 mV and vtrkn at 699.41 mV, and the enables event from it drifted by −0.14 and −0.14 mV over its 24.3 ns. What remains is the element's own pull on the slow path, which the bench prints for every event.
