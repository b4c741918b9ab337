# Output gate races through both latches with doubled wire loads at ff

In the doubled-wire report (outbuf bench at ff_0v735_m40c, feda011) two of the twenty oe timings gave a runt: with oe raised 0 and 50 ps after the start of a low tap phase, out0 rose to 0.15 V and out1 to 0.28 V at the next rising tap edge, 20 to 25 ps after it, and fell back. The bench read min_pulse_pct = 0 and runt_count = 2 there. The glitch bench at the same corner read two runts and glitch_reset_order = −1.94 ns, which means the outputs still toggled after the codes had moved.

## Cause

We first read it as a race. The master latch was open while tap was high and the slave while tap was low, and the slave's NMOS pass device was driven by ckb, one 1-fin inverter after tap, so both latches were open for a moment after each rising tap edge.

The internal nodes of the gating deck at ff with doubled wires showed something else. Every one of the twenty buffers toggled its output from the start of the run, whether oe was high or low. The buffers power up with en high, and the slave never wrote the low state. With oe low, mst sat at 0 V, so mstb should have been at vdd, but the slave's static keeper (1 fin rvt at 40 nm, pulling slv low because en was high) fought mstb's 1-fin PMOS through the pass gate. slv crept from 0.27 to 0.46 V over a whole low phase and mstb sagged to 0.50 V, so en sat between 0.45 and 0.76 V. At a rising tap edge with en near mid-rail the NAND passed part of a pulse, which is the runt. Cold fast NMOS make that keeper strongest against the PMOS path, and the doubled wire on slv slowed the creep further, so ff with doubled wires is where the write failed first. The outbuf bench only looked at pulse widths and runts, so a gate that never closed passed whenever it cut no pulse.

## Fix

The slave's keeper is clocked. Its NMOS and PMOS each get a series device, on while tap is high (NMOS gated by tap, PMOS by ckb), so nothing fights the pass gate while the slave is open. The master is also clocked from two inverters behind ckb (ckd on its NMOS, ckdb on its PMOS), so it opens only after the slave has shut on a rising tap edge. The overlap on a falling edge passes oe to en while tap is low, which the gate allows.

The outbuf bench now also prints gate_errors. It counts the output's rising edges while oe has been low for more than two periods, and one error for each buffer that misses an edge while oe has been high as long. The project row outbuf_gate_errors holds it to 0.

## Attempts

1. Master clocked from ckd and ckdb, static keepers unchanged (the candidate from the first reading). The bench's own nominal and gating decks were run at ff_0v735_m40c with wires = 2 from a scratch script that also saved the latch nodes. It gave min_pulse_pct = 48.42 and runt_count = 0, but gate_errors = 60 (the old block also gives 60). Every output still toggled with oe low, and en stayed between 0.48 and 0.76 V, so the runts had only moved out of sight.
2. As attempt 1, with the slave's keeper clocked off while the slave is open. The same decks at ff with wires = 2 gave min_pulse_pct = 48.42, runt_count = 0 and gate_errors = 0, with en at the rails (−0.01 to 0.01 V with oe low). This is the fix.

## Results

| Run | min_pulse_pct | runt_count | gate_errors | out_duty_pct | out_delay_ps | power_uw |
|---|---|---|---|---|---|---|
| ff_0v735_m40c, wires = 2, before | 0 | 2 | 60 | 51.52 | 21.92 | 49.43 |
| ff_0v735_m40c, wires = 2 | 48.42 | 0 | 0 | 51.52 | 21.93 | 50.73 |
| tt_0v70_25c | 47.82 | 0 | 0 | 52.22 | 26.51 | 41.68 |
| ss_0v665_105c | 46.81 | 0 | 0 | 53.22 | 35.18 | 37.41 |
| ff_0v735_m40c | 48.49 | 0 | 0 | 51.52 | 20.58 | 47.37 |

The rows come from `signoff sim signoff/cacsam.toml outbuf --corner C` (with `-D wires=2` for the doubled wires) on the schematic at 0dc3851, except the first row, which is the doubled-wire report's log with gate_errors counted on the old block by the scratch run. With single wires the clean-clone run had read 47.8, 46.8 and 48.5% for the narrowest pulse and 52.2, 53.2 and 51.5% for the duty cycle, so neither moved. The extra clock inverters and keeper devices add about 1.3 µW a buffer at ff with doubled wires. The tt run also gives delay_sigma_ps = 0.637 over its 20 seeds (0.609 before). The six new devices are drawn from the same seeded stream, so every copy after the first gets other offsets than before and the two figures are not a paired comparison.

The line bench at tt after the fix (`signoff sim signoff/cacsam.toml line --corner tt_0v70_25c` at 0dc3851, schematic) gives delay_min_ps = 212.3 and delay_max_ps = 1044, the clean-clone figures, with coarse_step_max_ps = 15.04, fine_range_ps = 51.72 and line_power_mw = 0.2943. The new gates hang on ckb and inside the buffer, and the tap net gains one 1-fin gate, so the line does not see them. The loop and power benches were not rerun.

The glitch bench was rerun at ff with doubled wires for its reset and stop_low runs alone (`python3 benches/glitch.py --corner ff_0v735_m40c --jobs 1 --runs reset,stop_low`, with the signoff environment pointed at a header with wire_scale = 2, schematic). The reset run gives 48.18% with no runt and reset_lead_ns = 9.321 (16.65% and −1.943 ns before), and the stop_low run 48.17% with no runt (0% and one runt before).

The modes run, rerun the same way (`--runs modes`), gives 48.2% with no runt (0% and one runt before). The stop_high run, which had read 46.91% with no runt before the fix, was not rerun.

After the four-fold stage landed, the outbuf bench at ff with doubled wires was run once more at ad4cf56 and gave 48.43% with no runt and no gate error (duty 51.52%, out_delay_ps 21.26, power_uw 48.63). The other figures on this page are from the 3-fin stage.
