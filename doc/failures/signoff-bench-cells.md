# Jitter bench without the cells its lock point needs

The jitter bench finds its lock point through the loop bench's find_lock, which runs the detector's offset grid, so its deck instantiates cacsam_bbpd and cacsam_div4. Run by hand the bench takes every block, but the sign-off builds cells.spice from the bench's cell list, which held only the line's cells. In the clean-clone CI run at 019579d it stopped with "unknown subckt: xdiv ... cacsam_div4", and random_jitter had no figure.

Fix: the jitter bench's cell list in signoff/cacsam.toml is the model bench's, every analog block (f7a02f2). The sign-off has not run it since; by hand `python3 benches/jitter.py --corner ss_0v665_105c` at c956247 read 0.3331 ps.
