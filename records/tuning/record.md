Written by `make tuning` (`benches/tuning_sweep.py`) on commit 39c06b0, schematic, from `signoff sim` of the tuning bench in build/signoff/tuning.

| corner | temperature (C) | lowest (GHz) | highest (GHz) | codes reaching 3.0 to 3.375 GHz | codes reaching 4.0 to 4.5 GHz | CPU (minutes) |
|---|---|---|---|---|---|---|
| tt | 27 | 1.528 | 7.359 | 4 to 7 | 9 to 13 | 2.1 |
| ss | 27 | 1.114 | 5.187 | 10 to 14 | 18 to 25 | 2.2 |
| ff | 27 | 2.139 | 10.412 | 0 to 3 | 3 to 7 | 2.1 |
