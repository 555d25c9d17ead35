# tyrinjectclock

tyrinjectclock is the transmit clock of a half-rate serial-link transmitter on ASAP7: an
injection-locked clock multiplier with frequency tracking, drawn as transistors on the kit's
predictive 0.7 V FinFET models. It multiplies a 250 to 281.25 MHz reference by 16 (4.0 to 4.5 GHz)
or by 12 (3.0 to 3.375 GHz). A latch-based current-controlled oscillator with a slope-enhancement
block is injection locked once per reference cycle on one ramp node, and a charge-pump frequency
tracking loop stays closed with injection on, holding the free-running frequency where the
injection does almost no work. A 5-bit band code sets the coarse frequency.

```
 ref_in ─► ref_buffer ─┬─► edge_latch ─┬─► pulse_gen ── inj ──► ico (ramp_a only) ─► outp ─► out_buffer ─► clk_out
                       │               │                          ▲           └─► outn ─► equal dummy load
                       │               │             band_dac ────┤ itune ◄── band[4:0]
                       │               │             vtoi ◄── loop_filter ◄── charge_pump ◄── pfd ◄── ref_edge
                       │               │                                                        ▲
                       │               │             div_edge ◄── edge_latch ◄── retimer ◄── divider ◄── outp
                       │               └─► pulse_gen (replica) ─► pulse_latch ─► outp copy ─► retimer copy ─► edge_latch ─► ref_edge
                       └─► control logic (rtl/control.sv)
```

## Results

Every figure below is from the schematic (hand-written transistor netlists with junction areas and
estimated wire loads) or from the sampled model whose parameters come from schematic block runs at
the same corner; nothing is extracted from a layout. The loop and model rows are from
single-bench runs of commit 9f7b0d8 through `signoff sim` (the short reset pulse, the arbiter
`phase_ok` window, the resized pulse generator and its width stage on device loads), the
phase-detector rows from the runs that the table names; the other rows, whose blocks those
commits left alone, are from the whole sign-off, `signoff run
signoff/tyrinjectclock.toml`, in `bash .ci/run` on a clean clone of commit 77165bf with an empty
HOME (verdict `SIGNOFF OPEN`, every failing item standing in `signoff/pending`; 21.4 minutes and
116 CPU-minutes on 8 cores, inside the 150 CPU-minutes and 30 minutes that the project allows).
The `loop` bench, two whole-loop runs side by side, took 10 to 14 minutes a corner in the
clean-clone sign-off of commit bb2b96e (20.9 minutes and 111.8 CPU-minutes in all, the same
loop and model figures as the single-bench runs).

| row | limit | figure | where | from | run |
|---|---|---|---|---|---|
| oscillator lowest frequency | at most 2.8 GHz | 2.61 GHz | ff, 125 C | schematic | `osc` bench |
| oscillator highest frequency | at least 4.8 GHz | 5.22 GHz | ss, -40 C | schematic | `osc` bench |
| band overlap | at least 1/3 step | 1.27 steps | ss, 125 C | schematic | `osc` bench |
| band overlap, 20 DAC mismatch seeds at the carries | at least 1/3 step | 1.01 steps | ss | schematic | `osc` bench |
| slope-enhancement ratio at 4.0 GHz | at least 3 | 23.1 (tt), 16.1 (ss), 29.7 (ff) | every corner | schematic | `osc` bench |
| lock from a 60 ps early start | locked | locked | every corner | schematic | `loop` bench, lock run of 22 cycles from the model's settled filter |
| deterministic jitter at 4.0 GHz | at most 5 ps | 2.34 ps (tt), 3.46 ps (ss), 1.17 ps (ff) | every corner | schematic | `loop` bench, cycles 13 to 20 |
| reference spur at 4.0 GHz | at most -30 dBc (stretch -35) | -40.3 dBc (tt), -36.4 dBc (ss), -46.8 dBc (ff) | every corner | schematic | `loop` bench, from the period sequence |
| power, analog blocks and loaded buffer, 4.0 GHz | at most 7 mW | 1.70 mW | tt | schematic | `loop` bench, cycles 13 to 20 |
| output duty cycle, 20 mismatch seeds | 46 to 54% | 49.97 to 50.90% | ss | schematic | `duty` bench |
| random jitter, 10 kHz to 100 MHz, 4.0 GHz | at most 4 ps (stretch 3) | 2.73 ps (tt), 2.39 ps (ss), 2.52 ps (ff) | every corner | model, an estimate | `model` bench |
| lock time, reset release to lock detect | at most 3 us | 1.93 us (tt), 2.13 us (ss), 1.90 us (ff) | every corner, worst of N = 12 and 16 at 250 and 281.25 MHz | model with the logic in Icarus | `model` bench |
| model against transistors on a 20 ps step | at most 20% | 2.58% (tt), 7.18% (ss), 6.50% (ff) | every corner | model and schematic | `loop` bench, step run (below) |
| first-cycle correction at a 4 ps step, transistors against model (own row) | at most 0.05 | 0.0514 (tt), 0.0461 (ss), 0.1018 (ff); unmet at tt and ff | every corner | model and schematic | `loop` bench, step run (below) |
| logic bench failures | 0 | 0 of 66 cases | tt | logic and model | `logic` bench of commit 6cc93f9 |
| lock drop after a lost reference (own row) | at most 68 `div4` cycles | 67 | tt, N = 16 and 12 | logic and model | `logic` bench of commit 6cc93f9 |
| relock after a lost reference returns, from its first edge (own row) | at most 3 us | 1.90 us, search included, no tracking timeout | N = 16 and 12, back at 250 MHz, from 281.25 to 250 and from 250 to 281.25 MHz | logic and model | `logic` bench of commit 6cc93f9 |
| relock after a 4-miss burst in lock (own row) | at most 400 reference cycles | 116 (0.464 us), band kept, `clk_out` 3.997 to 4.003 GHz | tt parameters | logic and model | `logic` bench of commit 6cc93f9 |
| worst tracking time as a share of its 300-cycle limit (own row) | at most 0.75 | 0.677 (203 cycles, ss, N = 12, 281.25 MHz, window edge 20 ps) | every corner's parameters, both ratios and reference ends, window 20 and 30 ps | logic and model | `logic` bench of commit 6cc93f9 |
| outputs unknown after reset | 0 | 0 | tt | logic | `logic` bench of commit 6cc93f9, Icarus reset test |
| divider at the oscillator's top, both ratios | counts exactly | exact | every corner, -40 C and 125 C | schematic | `divider_top` bench |
| temperature drift after lock | keeps lock | no lock either way (unmet after three attempts) | tt | model | `model` bench |
| phase detector, both signs at 5 to 200 ps | all cases | all | every corner | schematic | `pfd` bench |
| phase_ok window edges, late and early | 20 to 30 ps | 21.9 to 28.1 ps; 29.4 ps (ss) and 23.1 ps (ff) with doubled wire loads; 20.6 to 29.4 ps at the four crossings | every corner | schematic | `pfd` bench of commit ecab4c7 (the detector of 0c06db6), from a cold start |
| phase detector reset pulse (plan 25 ps) | none | 19.0 ps (tt), 27.1 ps (ss), 14.4 ps (ff), the longer of UP and DN | every corner | schematic | `pfd` bench of commit ecab4c7 |
| deterministic jitter, worst of 20 threshold-mismatch seeds | at most 5 ps | 4.89 ps (tt), 4.86 ps (ss), 4.61 ps (ff) | every corner | model from transistor block runs | `model` bench |
| lock point's distance to the foot of D(t_phi), least of 20 seeds | above 0 | 5.52 ps (tt), 16.94 ps (ss), 20.97 ps (ff) | every corner | model from transistor block runs | `model` bench |
| charge pump's static offset, worst of 20 seeds at three `vctrl` points (plan 2 ps) | none | 6.93 ps (tt), 10.92 ps (ss), 6.80 ps (ff) | every corner | model from transistor block runs | `model` bench |

`step_error_pct` is the largest difference, over the 8 reference cycles after a 20 ps late
reference step, between the detector error of the transistor loop and that of the model, each
taken against its own error before the step, as a share of the step. The `loop` bench makes two
whole transistor runs side by side, each from the loop filter preset to the settled state that
the model predicts at the run's code and corner: the lock run, 22 reference cycles from a 60 ps
early start, which gives the lock verdict, jitter, spur and power, and the step run, which moves
the reference 20 ps late after 6 cycles and 4 ps more 12 cycles later. At the 4 ps step, about
half the injection pulse, the first-cycle correction 1 - e1/e0 of transistors and model is
compared (own row `first_cycle_correction_diff`, at most 0.05), which sees the injection's slope
at the lock point that the 20 ps step averages away (`doc/design_review.rst`, Q3). The model
runs at the same code through the same sequence, its parameters (tuning, injection
characteristic, detector zero and window, pump, window voltages and filter) measured by the same
`loop` bench at the same corner (`doc/notes/loop-settled-start.md`). Every whole-loop and model
deck drives its edges from sources without breakpoints through the bench's own buffers, with no
extracted kit cell and no `cshunt` (`doc/notes/loop-simulation-time.md`,
`doc/notes/model-deck-sources.md`).

The random jitter is an estimate: the oscillator's impulse sensitivity from charge kicks in one
transient, `.noise` at the bias points of the cycle for each device (BSIM-CMG's default noise
parameters, since the kit's model cards set none; flicker included), and the other blocks' noise
from `.noise` of each circuit, shaped by the injection and the tracking loop of the model and
integrated from 10 kHz to 100 MHz at 4.0 GHz without reference noise (`doc/noise.rst`). Every node
of the oscillator core that carries a device's noise is kicked or mirrored and sensed, and the
estimate fails, printing no figure, where kicks of twice the charge move the edges by more than
20% away from twice the small kick's delay. It led to
two design changes: a low-noise bias cell (`doc/notes/noise-bias-fm.md`) and an oscillator core and
tuning chain scaled by four at the same current density (`doc/notes/ico-scale.md`). The noise
bench at ss, ff and tt (`make noise`, `signoff sim` runs of commit 8c7c05a, schematic and model)
gave the estimate by source, in ps rms:

| corner | total | oscillator | injection | tracking loop | divider and detector | buffer | worst kick ratio |
|---|---|---|---|---|---|---|---|
| tt | 2.80 | 2.65 | 0.17 | 0.88 | 0.19 | 0.01 | 0.933 |
| ss | 2.31 | 2.24 | 0.31 | 0.47 | 0.14 | 0.02 | 1.081 |
| ff | 2.69 | 2.47 | 0.09 | 1.07 | 0.19 | 0.01 | 0.934 |

With every device's flicker coefficients ten times the BSIM-CMG defaults the estimate at tt is
2.88 ps (noise bench with `NOISE_FLICKER_SCALE=10`, commit 8c7c05a), still under the 3 ps stretch.

![phase noise by source](doc/plots/phase_noise_tt.png)

The control logic starts the IP from reset: bias, band search with `vctrl` held mid-window, tracking
with injection off, injection on, lock qualification, and loss-of-lock detection
(`doc/control.rst`). A `phase_ok` miss in qualification or a loss of lock returns to tracking at
the band in use; only a tracking timeout (300 cycles), a count beyond the band's reach or a CTRL
or BAND write runs the search again. A watchdog in the `div4` domain drops `lock` 64 `div4`
cycles after the reference stops, sets the sticky reference-lost bit and holds the sequencer in
bias until the reference returns, then searches again, since the reference may return at the
other end of its range. The `div4` counters run free in 2-bit segments with registered carries,
and the reference domain forms each window's count from two snapshots. Its bench closes the logic
in Icarus around the model under cocotb, with 66 cases, among them a search where no code passes,
a dead oscillator, window edges jittered onto the `div4` edge, the window's start at every
counter phase, `phase_ok` bursts, a reference that stops and returns at either end of its range,
a tracking timeout and tracking at every corner's parameters, both ratios, both reference ends
and the window's edge at 20 and 30 ps; every case passes and no output is unknown after reset
(`logic` bench through `signoff sim` on a clean clone of commit 6cc93f9).

`make model MODE=16` and `make model MODE=12` run the model from cold start at tt with the logic
in the loop and overlay the transistors' step response from the `loop` bench of the sign-off run
above (`tests/cases/step_response_tt.csv`, N = 16; no transistor step run exists at N = 12):

![model start-up and step](doc/plots/model_start_n16.png)

The lock transient at tt of the `loop` bench in the same sign-off run (the 22 reference cycles
of the lock run from the model's settled filter, the reference 60 ps early; the picture is written by `benches/loop.py`):

![lock transient](doc/plots/lock_transient_tt.png)

Tuning curves at tt from the clean-clone sign-off run of commit bfc34da (`osc` bench, 25 C, from
the bench's table, which skips the bands that start above 4.8 GHz except the top one):

![tuning curves](doc/plots/tuning_tt.png)

`make tuning` measures the free-running frequency at every code and both window ends at tt, ss
and ff at 27 C (`tuning` bench through `signoff sim`, schematic) into `build/tuning/`, and the
tables of commit 39c06b0 are kept in `records/tuning/`. That run took 6.4 CPU-minutes and
2.2 minutes on three cores. At 27 C the codes that reach 4.0 to 4.5 GHz are 9 to 13 at tt, 18 to
25 at ss and 3 to 7 at ff. `tyrinjectclock.plots.tuning` draws these tables with the target ranges
of both ratios.

In the sign-off of commit 77165bf, at tt the transistor loop locked with the pulse 5.1 ps before the ramp start (`tphi_ps`), 10.9 ps
after the foot of D(t_phi) (`foot_distance_ps`), with a mean detector error of -2.06 ps against
the model's settled 0.09 ps (`phase_error_ps`, `model_phase_error_ps`).

The temperature drift after lock does not hold (`drift_lock`, unmet after three attempts,
`doc/notes/model-drift.md`), and the datasheet is not built; each stands in `signoff/pending`
with its reason, as do the margins at doubled wire loads (below).

## Doubled wire loads

Nothing analog is drawn on ASAP7, so doubled wire loads stand in for the layout's. `make wireload`
runs the `osc`, `duty`, `inj` and `loop` benches at every corner through `signoff sim`, once at the
corner's own `cwire` and once at twice it (`--at cwire=`), each run in its own folder under
`build/wireload/`. The one parameter sets every `{cwire}` of the cells and of the benches, since
it reaches the header that signoff writes and `SIGNOFF_CWIRE`, which the command benches read.
The oscillator rows keep their temperature list, so each `osc` run also covers -40 C and 125 C.
A row is marked where it fails or keeps less than 3% of its limit at twice the wire load.

<!-- make wireload: begin -->

Generated by `make wireload` (`benches/wireload.py`) on commit 9f7b0d8, run on 2026-12-23 from 22:21 UTC with JOBS=3: 24 runs of `signoff sim`, 157 CPU-minutes and 34 minutes. Schematic, every figure from a transistor bench. A margin is the distance to the limit as a share of the limit, negative where the row fails, and a 0/1 row shows pass or fail.

| row | limit | corner | temperature | 1x | margin | 2x | margin | at 2x |
|---|---|---|---|---|---|---|---|---|
| osc_fmin | at most 2.8 GHz | tt | -40 C | 1.42 | +49.3% | 1.411 | +49.6% |  |
| osc_fmin | at most 2.8 GHz | tt | 125 C | 1.836 | +34.4% | 1.823 | +34.9% |  |
| osc_fmin | at most 2.8 GHz | ss | -40 C | 1.038 | +62.9% | 1.031 | +63.2% |  |
| osc_fmin | at most 2.8 GHz | ss | 125 C | 1.313 | +53.1% | 1.302 | +53.5% |  |
| osc_fmin | at most 2.8 GHz | ff | -40 C | 1.991 | +28.9% | 1.981 | +29.2% |  |
| osc_fmin | at most 2.8 GHz | ff | 125 C | 2.611 | +6.7% | 2.596 | +7.3% |  |
| osc_fmax | at least 4.8 GHz | tt | -40 C | 7.371 | +53.6% | 7.268 | +51.4% |  |
| osc_fmax | at least 4.8 GHz | tt | 125 C | 7.622 | +58.8% | 7.499 | +56.2% |  |
| osc_fmax | at least 4.8 GHz | ss | -40 C | 5.223 | +8.8% | 5.133 | +6.9% |  |
| osc_fmax | at least 4.8 GHz | ss | 125 C | 5.336 | +11.2% | 5.236 | +9.1% |  |
| osc_fmax | at least 4.8 GHz | ff | -40 C | 10.42 | +117.0% | 10.29 | +114.4% |  |
| osc_fmax | at least 4.8 GHz | ff | 125 C | 10.83 | +125.6% | 10.68 | +122.5% |  |
| band_overlap | at least 0.333333 steps | tt | -40 C | 1.401 | +320.1% | 1.418 | +325.5% |  |
| band_overlap | at least 0.333333 steps | tt | 125 C | 1.354 | +306.3% | 1.357 | +306.9% |  |
| band_overlap | at least 0.333333 steps | ss | -40 C | 1.271 | +281.3% | 1.253 | +275.9% |  |
| band_overlap | at least 0.333333 steps | ss | 125 C | 1.267 | +280.2% | 1.266 | +279.9% |  |
| band_overlap | at least 0.333333 steps | ff | -40 C | 1.486 | +345.7% | 1.413 | +323.8% |  |
| band_overlap | at least 0.333333 steps | ff | 125 C | 1.352 | +305.6% | 1.342 | +302.5% |  |
| band_overlap_mismatch | at least 0.333333 steps | ss | 125 C | 1.008 | +202.3% | 1.006 | +201.7% |  |
| seb_slope_ratio | at least 3 | tt | 25 C | 23.09 | +669.7% | 22.42 | +647.3% |  |
| seb_slope_ratio | at least 3 | ss | 125 C | 16.15 | +438.3% | 15.5 | +416.6% |  |
| seb_slope_ratio | at least 3 | ff | -40 C | 29.73 | +891.1% | 29.2 | +873.4% |  |
| dj_pp | at most 5 ps | tt | 25 C | 2.342 | +53.2% | 2.841 | +43.2% |  |
| dj_pp | at most 5 ps | ss | 125 C | 3.463 | +30.7% | 4.739 | +5.2% |  |
| dj_pp | at most 5 ps | ff | -40 C | 1.165 | +76.7% | 1.657 | +66.9% |  |
| ref_spur | at most -30 dBc | tt | 25 C | -40.25 | +34.2% | -37.93 | +26.4% |  |
| ref_spur | at most -30 dBc | ss | 125 C | -36.35 | +21.2% | -33.43 | +11.4% |  |
| ref_spur | at most -30 dBc | ff | -40 C | -46.76 | +55.9% | -42.83 | +42.8% |  |
| ref_spur_stretch (stretch) | at most -35 dBc | tt | 25 C | -40.25 | +15.0% | -37.93 | +8.4% |  |
| ref_spur_stretch (stretch) | at most -35 dBc | ss | 125 C | -36.35 | +3.9% | -33.43 | -4.5% | fails (stretch) |
| ref_spur_stretch (stretch) | at most -35 dBc | ff | -40 C | -46.76 | +33.6% | -42.83 | +22.4% |  |
| lock_typical | at least 1 | tt | 25 C | 1 | pass | 1 | pass |  |
| lock_corners | at least 1 | tt | 25 C | 1 | pass | 1 | pass |  |
| lock_corners | at least 1 | ss | 125 C | 1 | pass | 1 | pass |  |
| lock_corners | at least 1 | ff | -40 C | 1 | pass | 1 | pass |  |
| step_agreement | at most 20 % | tt | 25 C | 2.58 | +87.1% | 1.18 | +94.1% |  |
| step_agreement | at most 20 % | ss | 125 C | 7.18 | +64.1% | 4.68 | +76.6% |  |
| step_agreement | at most 20 % | ff | -40 C | 6.5 | +67.5% | 6.26 | +68.7% |  |
| duty_low | at least 46 % | ss | 125 C | 49.97 | +8.6% | 49.85 | +8.4% |  |
| duty_high | at most 54 % | ss | 125 C | 50.9 | +5.7% | 50.81 | +5.9% |  |
| power | at most 7 mW | tt | 25 C | 1.698 | +75.7% | 1.712 | +75.5% |  |
| osc_dead_state_start | at least 1 | tt | 25 C | 1 | pass | 1 | pass |  |
| osc_dead_state_start | at least 1 | ss | 125 C | 1 | pass | 1 | pass |  |
| osc_dead_state_start | at least 1 | ff | -40 C | 1 | pass | 1 | pass |  |
| first_cycle_correction_diff | at most 0.05 | tt | 25 C | 0.0514 | -2.8% | 0.0499 | +0.2% | under 3% |
| first_cycle_correction_diff | at most 0.05 | ss | 125 C | 0.0461 | +7.8% | 0.0224 | +55.2% |  |
| first_cycle_correction_diff | at most 0.05 | ff | -40 C | 0.1018 | -103.6% | 0.0444 | +11.2% |  |

Rows that fail or keep under 3% at twice the wire load: first_cycle_correction_diff at tt.

Injection bench figures (no rows):

| figure | tt 1x | tt 2x | ss 1x | ss 2x | ff 1x | ff 2x |
|---|---|---|---|---|---|---|
| code | 10 | 10 | 16 | 17 | 5 | 5 |
| vctrl | 0.3015 | 0.3217 | 0.389 | 0.3431 | 0.3106 | 0.3191 |
| freq_ghz | 3.987 | 3.992 | 4.008 | 4.006 | 3.945 | 3.95 |
| t_p_ps | 12.19 | 13.14 | 17 | 18.48 | 8.817 | 9.399 |
| beta | 0.3111 | 0.33 | 0.2486 | 0.2653 | 0.3667 | 0.3851 |
| d0_ps | 6.24 | 6.952 | 7.011 | 7.832 | 5.351 | 5.903 |
| d_min_ps | 0.387 | 0.361 | 0.456 | 0.484 | 0.213 | 0.232 |
| d_max_ps | 20.81 | 22.49 | 18.39 | 19.96 | 23.35 | 24.92 |
| inj_monotonic | 0 | 0 | 1 | 1 | 0 | 0 |
| d_early_ps | 0.59 | 0.844 | 1.011 | 1.372 | 0.735 | 0.802 |

| run | cwire | CPU-minutes | status |
|---|---|---|---|
| duty ff 1x | 1.275e-16 F | 1.2 | ran |
| duty ff 2x | 2.55e-16 F | 1.2 | ran |
| duty ss 1x | 1.725e-16 F | 1.3 | ran |
| duty ss 2x | 3.45e-16 F | 1.4 | ran |
| duty tt 1x | 1.5e-16 F | 1.2 | ran |
| duty tt 2x | 3e-16 F | 1.2 | ran |
| inj ff 1x | 1.275e-16 F | 1.1 | ran |
| inj ff 2x | 2.55e-16 F | 1.0 | ran |
| inj ss 1x | 1.725e-16 F | 1.0 | ran |
| inj ss 2x | 3.45e-16 F | 1.1 | ran |
| inj tt 1x | 1.5e-16 F | 1.0 | ran |
| inj tt 2x | 3e-16 F | 1.0 | ran |
| loop ff 1x | 1.275e-16 F | 19.5 | ran |
| loop ff 2x | 2.55e-16 F | 19.6 | ran |
| loop ss 1x | 1.725e-16 F | 19.5 | ran |
| loop ss 2x | 3.45e-16 F | 19.6 | ran |
| loop tt 1x | 1.5e-16 F | 20.3 | ran |
| loop tt 2x | 3e-16 F | 19.1 | ran |
| osc ff 1x | 1.275e-16 F | 2.2 | ran |
| osc ff 2x | 2.55e-16 F | 2.2 | ran |
| osc ss 1x | 1.725e-16 F | 7.8 | ran |
| osc ss 2x | 3.45e-16 F | 8.0 | ran |
| osc tt 1x | 1.5e-16 F | 2.4 | ran |
| osc tt 2x | 3e-16 F | 2.6 | ran |

<!-- make wireload: end -->

The run above is of a clean clone of commit 9f7b0d8. The loop locks at every corner with doubled
wire loads, and every loop row holds at twice the wire load; the own first-cycle correction row
at tt keeps only 0.2% there and stands in `signoff/pending` with its 2x figure. On the earlier
design (clean clone of commit 0c06db6) the deterministic jitter at ss was 7.10 ps and the spur
-29.62 dBc at twice the wire load: the 1-fin width stage of the pulse generator drove a load that
was mostly wire, so the injection pulse grew from 18.1 to 24.7 ps at ss (`pulse` bench, tree of
commit b9bb373) and the injection's correction at the lock point with it. With that stage on
device loads the pulse grows by 9%, from 17.1 to 18.6 ps (`pulse` bench, tree of commit 9f7b0d8;
note Doubled wire loads: deterministic jitter follows the injection pulse's width).

## Corner crossings

`make crossings` runs each block's shortest bench once at the three crossings that the corner
table leaves out and with the passives against the devices (`records/crossings/record.md`, which also lists
every figure). Clean clone of commit 9f7b0d8, schematic, 2 jobs, 36.3 CPU-minutes and
17.8 minutes:

| block | bench | ss, -40 C | ff, 125 C, 0.665 V | ss, R and C x0.85 | ff, R and C x1.15 |
|---|---|---|---|---|---|
| ico | inj | works | works | works | works |
| band_dac | inj | works | works | works | works |
| vtoi | inj | works | works | works | works |
| bias | inj | works | works | works | works |
| ref_buffer | inj | works | works | works | works |
| divider | divider_top | works | works | works | works |
| retimer | divider_top | works | works | works | works |
| pulse_gen | pulse | works | works | works | works |
| pulse_latch | pulse | works | works | works | works |
| replica_load | pulse | works | works | works | works |
| edge_latch | pulse | works | works | works | works |
| pfd | pfd | works | works | works | works |
| charge_pump | pump | works | works | works | works |
| loop_filter | pump | works | works | works | works |
| out_buffer | buffer | works | works | works | works |

## Loop at N = 12, at 281.25 MHz and with a slow reference

`make loop` also runs the whole transistor loop at N = 12 or at the top of the reference range
(`RATIO=12`, `FREF=281.25`), or with a reference of another duty cycle and edge (`DUTY=` in %,
`EDGE=` in ps, 10 to 90%, at the input of the bench's own buffer). The ratio pin, the preset, the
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
0.01 ps and 0.01 dB at each corner, and ss matches the run with the default 50% reference and
20 ps edges (below). The
slow-edge runs had stopped on a time step too small at 36.8 ns (ss) and 32.3 ns (ff) with the
earlier piecewise-linear reference.

## Logic layout

`flow/run.sh` takes `rtl/control.sv` through the kit's stock OpenROAD-flow-scripts ASAP7
platform (`$FLOW_HOME`), read by slang, synthesised at the slow corner without the platform's
adder map, and placed, repaired (setup to a 100 ps margin) and routed with timing at the slow and
fast corners (`CORNERS = slow fast`). Its constraints clock `ref_clk` at 281.25 MHz and `div4` at
335.8 ps, the fast corner's highest oscillator frequency (10.83 GHz, `osc` bench) over four plus
10% (design review R11), with a 5% derate on every delay. `flow/corners.tcl` then reads the flow's
final database and its extracted parasitics and writes the worst slacks of each corner, and the
`flow` bench prints them with the last violation count of detailed routing. The flow's `make lvs`
fails as installed and is not run, and the flow has no DRC deck for ASAP7 beyond its router's
checks.

| row | limit | figure | from | run |
|---|---|---|---|---|
| setup slack, slow corner | at least 0 | 0.072 ns | routed layout, extracted | `flow` bench |
| setup slack, fast corner | at least 0 | 0.219 ns | routed layout, extracted | `flow` bench |
| hold slack, slow corner | at least 0 | 0.063 ns | routed layout, extracted | `flow` bench |
| hold slack, fast corner | at least 0 | 0.027 ns | routed layout, extracted | `flow` bench |
| routing violations | 0 | 0 | routed layout | `flow` bench |

From `signoff sim` of the `flow` bench on a clean clone of commit 6cc93f9: 207 um^2 of cells at
45% utilisation, 5.9 minutes and 8.4 CPU-minutes with 2 threads. The slow corner's worst setup
path is the capture of a snapshot bank of the window counter (Control logic, section Layout; note
logic layout: the div4 counter at the slow corner).

![Routed control logic, metal layers M1 to M5](doc/plots/layout_control.png)

`doc/plots/layout_control.png` was drawn from the flow's GDS of that run. `make layout-plot
RUN=folder` draws the routed logic of a sign-off or `signoff sim` run folder, each metal layer in
its own colour and every pin named, into `build/plots/layout_control.png` (`flow/plot_layout.py`
through `tyrinjectclock.plots.layout`, under `$PYTHON_EXE`).

## Set-up on a fresh machine

```
bash .ci/run            # installs what the project uses, runs the tests and the whole sign-off
python3 -m pytest -q tests   # the tests alone
```

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`),
ngspice with the ASAP7 kit under `$PDK_ROOT`, and Icarus Verilog with cocotb for the logic (`.ci/run`
installs Icarus from the system's packages where it is missing, and the Python packages). Only a last line of `SIGNOFF PASS` from
`signoff run signoff/tyrinjectclock.toml` is signed off; `SIGNOFF OPEN` means that every failing
item stands in `signoff/pending`, which lists each row not yet met with its figure and reason and
each part not yet built.

## Planted faults

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the
project, and the row named beside it must then fail.

| patch | slip | row that fails |
|---|---|---|
| `logic_loss_of_lock_searches.patch` | a loss of lock runs the band search again from code 16 instead of tracking at the band in use | `logic_bench` |
| `pump_up_halved.patch` | both UP sources of the charge pump drawn with half their fins | `lock_time` |
| `out_buffer_pull_up_one_fin.patch` | the PMOS of the output buffer's first stage drawn with 1 fin instead of 3 | `duty_high` |
| `flow_clock_groups_left_out.patch` | the logic's constraints leave out that `ref_clk` and `div4` are asynchronous | `flow_setup_fast` |

With the buffer fault the `duty` bench at ss reads 57.4 to 59.4% over the mismatch seeds, against
49.97 to 50.90% without it (signoff sim of a patched copy and of the design, schematic), and the
fault's run took 1.8 and 2.4 CPU-minutes in two runs.

With the pump fault the model bench at ss prints `lock_time` 6 us against 3 us: both N = 16
cases do not lock within 1500 cycles (`signoff sim` of a patched copy of the working tree after
commit b9bb373, model from transistor benches). The pump's mismatch run found no operating point
for all copies at once in the dummy state, so each copy ran alone and every one solved; a copy
that fails alone too is printed as a figure (`pump_copies_failed`) instead of ending the bench.

With the clock-group fault the routed logic times the synchroniser crossings as related paths,
and the setup slack is -0.864 ns at the fast corner and -1.041 ns at the slow one (`flow/run.sh`
with two flow threads on a patched copy of the logic and constraints of commit 6cc93f9, taken
before its RTL comments were reworded; 8.0 minutes and 12.1 CPU-minutes). With the logic fault
the cases `phase_ok_burst` and `count_miss_in_lock` fail (cases run on a patched clone of commit
6cc93f9).

## Layout of the repository

| path | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and the top level `tyrinjectclock` that only wires them |
| `benches/` | ngspice decks and command benches (Python) that signoff runs, and bench-only cells |
| `rtl/` | the control logic in SystemVerilog |
| `flow/` | the logic's layout step: `run.sh` through the kit's stock OpenROAD flow with `config.mk` and `constraint.sdc`, `corners.tcl` for the slacks at each corner, and `plot_layout.py` for the layout plot |
| `tyrinjectclock/` | measurement code (edges, periods, TIE, deterministic jitter, reference spur), the ngspice runner of the command benches, the tuning chain and block measurements that the benches share, the sampled model, the random-jitter estimate, the cocotb harness of the logic and the datasheet's plots |
| `tests/` | pytest tests of the measurement code, the bench runner, the model, the noise estimate, the harness and the plots; test inputs in `tests/cases/` (the model's parameters at each corner and the transistor step response, each generated by the bench that its first line names) and planted faults in `tests/faults/` |
| `records/` | the tables of the long make targets, each folder with the `record.md` that names its run (`records/tuning/` from `make tuning`) |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | the design review table, the control logic, the model and the noise estimate, one note a design failure (`doc/notes/`), and the plots (`doc/plots/`), each written by the script named beside it above |

## Make targets

| target | what it runs |
|---|---|
| `make test` | the measurement tests |
| `make signoff` | `signoff run` on the whole configuration |
| `make loop CORNER=tt` | the whole transistor loop from the model's settled filter and a 60 ps early start, and its step run (`CYCLES=` sets the lock cycles, `RATIO=12` and `FREF=281.25` the setting, `DUTY=` and `EDGE=` the reference, `OUT=` the folder) |
| `make loop-ci CORNER=tt` | the `loop` bench as CI runs it |
| `make model MODE=16` | the model from cold start at tt with the logic in the loop, and its step response against the transistors' (`MODE=12` for N = 12) |
| `make noise` | the random-jitter estimate by source at ss, ff and tt, and the phase-noise plot |
| `make logic` | the logic bench and its reset test |
| `make osc`, `inj`, `pfd`, `pump`, `divider`, `pulse`, `buffer`, `duty`, `junction` | one bench at `CORNER` through `signoff sim` |
| `make wireload JOBS=4` | the doubled wire loads (above), `JOBS` runs side by side |
| `make flow` | the control logic through the stock OpenROAD flow into `build/flow` (`FLOW_CORES=` sets its threads) |
| `make layout-plot RUN=folder` | `build/plots/layout_control.png` from the flow bench's GDS in a run folder (default `build/signoff/tyrinjectclock`) |
| `make tuning` | every band code at both window ends at tt, ss and ff at 27 C into `build/tuning/` with its record |

The specification's target `make datasheet` does not exist yet; it stands in `signoff/pending`.

## Corners

| corner | process | vdd | temperature | rscale, cscale | wire load a net |
|---|---|---|---|---|---|
| tt | tt | 0.700 V | 25 C | 1.00 | 0.150 fF |
| ss | ss | 0.665 V | 125 C | 1.15 | 0.1725 fF |
| ff | ff | 0.735 V | -40 C | 0.85 | 0.1275 fF |

The oscillator rows are also held at -40 C and 125 C at every corner. Every device carries its
junction areas, since the kit's models give no junction capacitance without them
(`doc/notes/junction-capacitance.md`).
