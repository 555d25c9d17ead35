Written by `make noise` (`benches/noise_corners.py`) on commit 0b3ce49. The figures are from the model, shaping sensitivities and device noise simulated on the schematic.

Random jitter from 10 kHz to 100 MHz at 4.0 GHz without reference noise, by source, from the noise bench through `signoff sim`, one run a corner (6.8 CPU-minutes in all). The worst kick ratio is the largest edge shift of a kick of twice the charge over twice the small kick's shift.

| corner | total | oscillator | injection | tracking loop | divider and detector | buffer | worst kick ratio | CPU | status |
|---|---|---|---|---|---|---|---|---|---|
| ss | 2.31 ps | 2.24 ps | 0.27 ps | 0.47 ps | 0.13 ps | 0.02 ps | 1.081 | 2.1 CPU-minutes | ran |
| ff | 2.69 ps | 2.47 ps | 0.09 ps | 1.07 ps | 0.17 ps | 0.01 ps | 0.934 | 2.7 CPU-minutes | ran |
| tt | 2.80 ps | 2.65 ps | 0.15 ps | 0.88 ps | 0.17 ps | 0.01 ps | 0.933 | 2.0 CPU-minutes | ran |

The same table is in `noise_by_source.csv`.

The phase noise L(f) in dBc/Hz by source, with the total and the free-running oscillator core, is in `phase_noise_ss.csv`, `phase_noise_ff.csv`, `phase_noise_tt.csv`.
