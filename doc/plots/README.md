# Plots

startup_timing.png, tuning_curves.png, step_response.png, phase_noise_by_source.png and logic_layout.png name their generator in their PNG metadata (Description). lock_transient.png carries none, because `benches/loop.py --plot` writes no metadata.

| Plot | Generator | Run | Source |
|---|---|---|---|
| startup_timing.png | `make timing` (tb/startup_trace.py) | cacsam_logic in Icarus from reset to lock around the model at 2.0 GHz, with the typical line table of tests/cases/logic_bench_parameters.json | RTL and model |
| tuning_curves.png | `make tuning`, which runs `benches/line.py --tuning` at each corner and plots with `benches/plot_tuning.py` | the coarse sweep and the fine sweep at the 2 GHz band, at tt_0v70_25c, ss_0v665_105c and ff_0v735_m40c | schematic |
| lock_transient.png | `benches/loop.py --plot` (`make loop`) | the settling run (RTL around the model, fitted to that run's line and detector benches) and the transistor run of the whole IP, at tt_0v70_25c | model and schematic |
| step_response.png | `benches/loop.py --step-plot` (`make loop`) | the transistor run of the whole IP through the 30 ps step of the input period, against the model's run of the same step from the same preset, at tt_0v70_25c | schematic and model |
| phase_noise_by_source.png | `make jitter`, which runs `benches/jitter.py --plot` | phase noise at 2.0 GHz by source from 10 kHz to 1 GHz, from the charge-kick sensitivities and .noise densities of one run at ss_0v665_105c | estimate from schematic runs |
| logic_layout.png | `make flow`, then `make layout-plot` (flow/layout_png.py in KLayout) | the routed cacsam_logic from the stock ORFS flow on ASAP7 (flow/run.sh), metal 1 to 7, from the flow run of commit e19d98f's configuration | layout |
