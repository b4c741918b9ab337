# Plots

Every plot is generated from schematic (transistor) runs, and the step response also from the model.

| Plot | Generator | Run |
|---|---|---|
| tuning_curves.png | `make tuning`, which runs `benches/line.py --tuning` at each corner and plots with `benches/plot_tuning.py` | the coarse sweep and the fine sweep at the 2 GHz band, at tt_0v70_25c, ss_0v665_105c and ff_0v735_m40c |
| lock_transient.png | `benches/loop.py --plot` | `signoff sim signoff/cacsam.toml loop --corner tt_0v70_25c`: the settling run (RTL around the model, fitted to that run's line and detector benches) and the transistor run of the whole IP |
| step_response.png | `benches/loop.py --step-plot` (`make loop`) | `python3 benches/loop.py --corner tt_0v70_25c`: the transistor run of the whole IP through the 30 ps step of the input period, against the model's run of the same step from the same preset |
| phase_noise_by_source.png | `make jitter`, which runs `benches/jitter.py --plot` | `python3 benches/jitter.py --corner ss_0v665_105c`: an estimate from charge-kick sensitivities on transistors and .noise densities, phase noise at 2.0 GHz by source from 10 kHz to 1 GHz |
