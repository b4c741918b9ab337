# Plots

Both plots are generated, from schematic (transistor) runs.

| Plot | Generator | Run |
|---|---|---|
| tuning_curves.png | `python3 benches/plot_tuning.py --out doc/plots/tuning_curves.png CORNER=line_codes.csv ...` | the line bench at each corner (`python3 benches/line.py --corner tt_0v70_25c` and ff_0v735_m40c, `signoff sim signoff/cacsam.toml line --corner ss_0v665_105c`) |
| lock_transient.png | `benches/loop.py --plot` | `signoff sim signoff/cacsam.toml loop --corner tt_0v70_25c`: the settling run (RTL around the model, fitted to that run's line and detector benches) and the transistor run of the whole IP |
