# Loop bench: settled start and the first-cycle correction

## Settled start

The lock run of the `loop` bench used to start with both filter capacitors at the free-running
`vctrl` of the preset. With injection on, the tracking loop settles in 20 to 60 reference
cycles, so the measured cycles came before the loop had settled (design review Q2). The bench
now measures the model's parameters first and presets the filter from the model (`model.Loop`
at the run's code with the bench's parameters): the model's settled state, less the C1 voltage
that the model's own pull-in from the 60 ps early start adds (three rounds, 8 cycles each), taken
against the model's free-running `vctrl` at the target and added to the transistors'
free-running `vctrl` in the whole loop. In the model that start is settled within about 12
cycles, where a start at the settled state itself still left 1.3 ps of error after 24 cycles
(model at the typical parameters, code 11).

`loop` bench, schematic, branch `loop`, commit 386e18b (tt, ss, ff) and 3fdbe8d (the two `make
loop` runs at ff); the model's figures from the same runs:

| run | settled shift (model) | pull-in charge (model) | preset `vctrl` | `vctrl` at the end | detector error, judged cycles | model's settled error |
|---|---|---|---|---|---|---|
| tt | 1.41 mV | 0.92 mV | 0.3074 V | 0.3085 V | -1.26 ps | 0.09 ps |
| ss | 4.08 mV | 1.10 mV | 0.2892 V | 0.2887 V | -2.66 ps | 0.11 ps |
| ff | 0.99 mV | 1.36 mV | 0.2221 V | 0.2246 V | -2.33 ps | -1.60 ps |
| N = 12, 250 MHz, ff | 0.16 mV | 0.61 mV | 0.3124 V | 0.3130 V | -3.62 ps | -0.05 ps |
| N = 16, 281.25 MHz, ff | 1.42 mV | 0.87 mV | 0.2974 V | 0.2974 V | -5.19 ps | -0.28 ps |

The transistors settle with their detector error 0.7 to 4.9 ps below the model's, and at ff
`vctrl` ends 2.5 mV above the preset; the loop still locks from cycle 1 to 3 at every corner and
its `vctrl` moves by at most 0.33 ps of detuning a cycle over the measured cycles.

## First-cycle correction at a 4 ps step

The 20 ps step of `step_error_pct` moves t_phi across the rising part of D(t_phi), so it tests
D's mean slope there (design review Q3). The step run applies a second step of 4 ps, about half
the injection pulse, 12 cycles after the first, and compares 1 - e1/e0 of transistors and model
(errors against the mean of the two cycles before the step; the model runs the same two steps
from its settled lock with the bench's filter and pump, and the same step with the pump's
currents set to zero gives the injection's share). The row `first_cycle_correction_diff` holds
the difference within 0.05.

| run | transistors | model | injection share (model) | tracking-loop share (model) | difference |
|---|---|---|---|---|---|
| tt | 0.757 | 0.712 | 0.431 | 0.281 | 0.045 |
| ss | 0.514 | 0.468 | 0.360 | 0.108 | 0.046 |
| ff | 0.763 | 0.694 | 0.393 | 0.301 | 0.069 |
| ff, 45% and 55% duty, 30 ps edges | 0.756, 0.755 | 0.694 | 0.393 | 0.301 | 0.062, 0.061 |
| N = 12, 250 MHz, ff | 1.425 | 1.386 | 0.463 | 0.923 | 0.039 |
| N = 16, 281.25 MHz, ff | 0.740 | 0.724 | 0.289 | 0.435 | 0.016 |

The transistors correct 0.02 to 0.07 more of the step in its first cycle than the model at every
setting, and at ff by more than 0.05. The model's correction from a settled lock (without the
20 ps step before it) differs from the one in the bench's sequence by 0.006 to 0.044 (0.688
against 0.694 at ff, 0.768 against 0.724 at N = 16 and 281.25 MHz). The cause is not found: the model's D(t_phi) comes from the injection bench at the
model's own lock point, and the transistors lock 0.7 to 4.9 ps away from it (above). Not fixed;
the row stands as a miss at ff.

### Two more attempts at ff

With the model's injection and detector-path decks at a 1 ps time step (note Model decks:
sources without breakpoints) the model's injection slope at ff rose from 0.437 to 0.463, and the
bench of commit fb292a7 gave at ff 0.755 against 0.702, a difference of 0.0534 (tt 0.751 against
0.717, 0.034; ss 0.514 against 0.467, 0.047; `loop` bench through `signoff sim`, schematic, the
three corners side by side with two model benches on eight cores, 1160 to 1208 CPU-s and 10.4
to 10.7 minutes a corner). A scratch copy of the same commit with the whole loop at a 1.5 ps
step instead of 2 gave 0.788 against 0.702 at ff (0.086) and 0.032 at tt, at 1339 and 1330 CPU-s
and 12 minutes, so the transistors' first-cycle correction at ff moves by 0.03 with the time
step, about as much as its distance to the model. A correction read from a 4 ps step, whose
first error is a few ps, is that sensitive to a tenth of a picosecond in e1. The row stays a miss
at ff, with 0.0534 as its best figure.

### The pulse generator on device loads, and a finer D(t_phi)

With the pulse generator's width stage on device loads (commit 9f7b0d8, note Doubled wire loads:
deterministic jitter follows the injection pulse's width) the difference is 0.0514 (tt), 0.0461
(ss) and 0.1018 (ff) at the own wire load and 0.0499, 0.0224 and 0.0444 at twice it (`make
wireload` on a clean clone); at ff the transistors now correct less than the model, 0.747
against 0.849. The model's D(t_phi) is sampled at -16, -12, -9, -6, -3 and 0 ps over the lock
region, and at ff it bends between -12 and -6 ps around the lock point at -7.6 ps, so a copy of
that tree with points added at -10.5, -7.5, -4.5 and -1.5 ps was run (`loop` bench through
`signoff sim`, schematic, not landed): 0.0881 at ff (0.755 against 0.843) and 0.0525 at tt.
The sampling of D moves the row by about 0.01, so it is not the cause either; the row stays a
miss at tt and ff.
