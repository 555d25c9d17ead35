`make loop` with a slow reference, 45% duty and 30 ps edges at `ref_in`, run at ss and ff on commit 141b6a2, both at once beside other benches on eight cores, CPU as the user time of `time`. The reference reaches `ref_in` through the bench's 1 kOhm source impedance with the setting's edge there, so the reference buffer's stage for slow inputs is in the loop. The figures are from the schematic. The model's detector offset came after this commit, so the lock-point difference is that of the model without it.

| setting | corner | commit | locked (from cycle) | 10-90% edge at ref_in | DJ | spur | power | step error | first-cycle correction difference | pole | CPU | wall |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 45% duty, 30 ps edges | ss | 141b6a2 | yes (3) | 30.36 ps | 2.625 ps | -39.38 dBc | 1.4307 mW | 11.58% | 0.0005 | 0.9877 | 16.8 min | 9.1 min |
| 45% duty, 30 ps edges | ff | 141b6a2 | yes (1) | 30.29 ps | 1.410 ps | -44.62 dBc | 2.0971 mW | 4.42% | 0.0006 | 0.9656 | 17.5 min | 9.7 min |

With the 20 ps default the same commit's code gave 2.625 ps and -39.39 dBc at ss and 1.416 ps and -44.62 dBc at ff (`loop` bench through `signoff sim` on commit 9d678a4), so the slower edge moves neither.

The runs below are older. Moved from the README section Loop at N = 12, at 281.25 MHz and with a slow reference, where it recorded `make loop` runs with `RATIO=`, `FREF=`, `DUTY=` and `EDGE=` of commits 386e18b and 3fdbe8d, and not run again. The figures are from the schematic. Those commits predate the current injection path (the pulse generator and the phase detector changed since), so the figures describe that design, not the current one. The edge setting acts at the input of the bench's own buffer, not at `ref_in`.

`make loop` also runs the whole transistor loop at N = 12 or at the top of the reference range
(`RATIO=12`, `FREF=281.25`), or with a reference of another duty cycle and edge (`DUTY=` in %,
`EDGE=` in ps, 10 to 90%, at `ref_in` since commit 9d678a4, at the input of the bench's own
buffer in the runs of this older table). The ratio pin, the preset, the
reference and the model's step response then follow the setting, and the run goes to a folder of
its own. The reference is a squared sine without breakpoints, so every setting runs to its end
(`doc/notes/loop-simulation-time.md`). `loop` bench through `signoff sim`, schematic, two benches
at a time on four cores, timed with `/usr/bin/time`; the first-cycle correction is the
difference of 1 - e1/e0 between transistors and model at the 4 ps step.

| setting | corner | commit | locked (from cycle) | DJ | spur | power | step error | first-cycle correction | CPU | wall |
|---|---|---|---|---|---|---|---|---|---|---|
| N = 12, 250 MHz (3.0 GHz) | ff | 386e18b | yes (3) | 1.86 ps | -44.8 dBc | 2.009 mW | 4.63% | 0.039 | 1061 s | 9.3 min |
| N = 16, 281.25 MHz (4.5 GHz) | ff | 386e18b | yes (1) | 3.27 ps | -37.6 dBc | 2.136 mW | 8.06% | 0.016 | 994 s | 8.8 min |
| 45% duty, 30 ps edges | ss | 386e18b | yes (3) | 4.28 ps | -34.3 dBc | 1.425 mW | 6.48% | 0.046 | 990 s | 9.0 min |
| 55% duty, 30 ps edges | ss | 386e18b | yes (3) | 4.28 ps | -34.3 dBc | 1.425 mW | 6.50% | 0.046 | 1009 s | 9.3 min |
| 45% duty, 30 ps edges | ff | 3fdbe8d | yes (2) | 1.88 ps | -43.1 dBc | 2.094 mW | 5.19% | 0.062 | 992 s | 8.8 min |
| 55% duty, 30 ps edges | ff | 3fdbe8d | yes (2) | 1.88 ps | -43.1 dBc | 2.094 mW | 5.20% | 0.061 | 953 s | 8.4 min |

Commits 386e18b and 3fdbe8d are of the branch on which the bench was rebuilt, before the model's
injection decks moved to a 1 ps time step; 3fdbe8d judged 18 lock cycles instead of 22. At N = 12
the divider, its counter preset, counted 13 periods in the start cycle and 12 in every cycle
after it. The 45% and 55% references with 30 ps edges gave the same jitter and spur within
0.01 ps and 0.01 dB at each corner. The slow-edge runs had stopped on a time step too small at 36.8 ns (ss) and 32.3 ns (ff) with the
earlier piecewise-linear reference.
