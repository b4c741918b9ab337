# Doubled wire loads

Nothing analog is drawn on this kit, so the second report of every margin runs the same configuration with every wire load doubled (`signoff run signoff/cacsam.toml -D wires=2`, which sets wire_scale to 2). The two variants together take far more than an hour on eight cores, so CI runs the single-wire variant and this report is made by hand with `make signoff-wires2`, which writes table.md, values.csv and run.txt here. The tables are signoff's own output, copied with the commit, date and command of the run in each run.txt.

The report was made in pieces on 2026-12-20 and 2026-12-21, and the blocks are the same in every piece:

| Folder | Commit | Benches | Why |
|---|---|---|---|
| . | feda011 | every bench but glitch and jitter | the whole run, stopped in its faults phase after the spec table was written |
| reruns/model | 08061af | model | the band search, then the sampler grid, failed with doubled wires (failure note: Benches that assumed the single-wire lock point) |
| reruns/mismatch_sampler | 8f1a010 | mismatch, sampler | the mismatch bench failed with its single-wire lock point, and the sampler ran past its limit on a loaded machine |
| reruns/outbuf_tt | 8f1a010 | outbuf at tt | it ran past its limit on a loaded machine |
| reruns/glitch_jitter | c193573 | glitch, jitter | built after the whole run |
| reruns/model_ff | 0910cd0 | model at ff | STATUS.too_slow now holds through the retry searches (failure note: Out-of-range status lost during the retry searches) |

The outbuf bench at ss and ff finished in the whole run but its rows show no value there, because the tt run did not. Their logs are in logs/, with the glitch bench's logs, which give each run's figures.

## What changes with doubled wires

Every row that is met with single wires is met with doubled wires except these, each in the open items under its own key:

| Row | Single wires | Doubled wires |
|---|---|---|
| coarse_step (ss) | 20.8 ps | 39.22 ps against 25 ps |
| sampler_offset | −0.73 ps at ss | −3.21 ps at ss against ±3 ps |
| min_output_pulse, glitch_runts | 46.97%, 0 at ff | 0%, 2 runts at ff before the output gate's fix; 48.17 to 48.2% with no runt in the three runs made again after it (stop_high not run again) |
| static_phase_error_mismatch (tt) | 2.59 ps | 3.10 ps against 3 ps |

The line lengthens by 22% at code 0 (259.9 ps at tt) and still spans 455 to 556 ps at every corner. The largest coarse step at ss grows because every bank bit gains the same bottom-plate wire whatever its weight (failure note: Coarse step at ss with doubled wire loads). The runts at ff came from the output gate. Its slave latch's keeper fought the 1-fin driver behind the pass gate, so the enable sat near mid-rail and the gate never closed. The keeper is now switched off while the slave is open and the master is clocked from ckb delayed by two inverters. After that fix the outbuf bench at ff with doubled wires reads 48.42% with no runt and no gate error, and the glitch bench's reset, modes and stop_low runs read 48.17 to 48.2% with glitch_reset_order 9.32 ns (failure note: Output gate races through both latches with doubled wire loads at ff). These reruns are the outbuf bench under `signoff sim -D wires=2` at 0dc3851 and the glitch bench's runs with wire_scale 2, and are not in the tables here. The random jitter estimate falls from 0.660 to 0.595 ps at ss, because the lock point moves to a higher vddl (0.606 V) where the line is less starved.
