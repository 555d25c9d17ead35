Written by `make noise` (`benches/noise_corners.py`) on commit b25ae17. The figures are from the model, shaping sensitivities and device noise simulated on the schematic.

Random jitter from 10 kHz to 100 MHz at 4.0 GHz without reference noise, by source, from the noise bench through `signoff sim`, one run a corner (5.7 CPU-minutes in all). The worst kick ratio is the largest edge shift of a kick of twice the charge over twice the small kick's shift.

| corner | total | oscillator | injection | tracking loop | divider and detector | buffer | worst kick ratio | CPU | status |
|---|---|---|---|---|---|---|---|---|---|
| ss | 2.39 ps | 2.33 ps | 0.25 ps | 0.44 ps | 0.13 ps | 0.02 ps | 1.076 | 1.8 CPU-minutes | ran |
| ff | 2.52 ps | 2.33 ps | 0.11 ps | 0.93 ps | 0.16 ps | 0.01 ps | 1.066 | 2.2 CPU-minutes | ran |
| tt | 2.73 ps | 2.60 ps | 0.16 ps | 0.79 ps | 0.17 ps | 0.01 ps | 0.929 | 1.7 CPU-minutes | ran |

The same table is in `noise_by_source.csv`.

The phase noise L(f) in dBc/Hz by source, with the total and the free-running oscillator core, is in `phase_noise_ss.csv`, `phase_noise_ff.csv`, `phase_noise_tt.csv`.
