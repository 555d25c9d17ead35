# ico: the core and its tuning chain scaled by four for random jitter

## Cause

With the low-noise bias cell the random-jitter estimate was still 4.40 ps at tt, 5.95 ps at ss
and 4.51 ps at ff (`noise_bias` runs of the `noise` bench, schematic), over the specification's
4 ps. The rest was white noise of the 45 uA tail current and its tuning chain and of the core.

| source at tt | estimate |
|---|---|
| oscillator core (ramps, latch, slope-enhancement block) | 1.83 ps |
| tuning chain | 3.75 ps |
| of it, the ico's tuning mirror | 2.5 ps |
| of it, the bias cell | 2.1 ps |
| of it, the band DAC's degeneration resistors | 1.4 ps |
| tracking loop | 1.37 ps |

A mirror or a degenerated source of 45 uA at 0.7 V has no more overdrive to give, so only more
current lowers its noise relative to the current. With every current and capacitance scaled by k at
the same current density the timing stays, the sensitivity falls as 1/k and the device noise power
rises as k, so the jitter falls as 1/sqrt(k).

## Fix

k = 4 on the core and on the tuning chain, at the same current density.

| cell | change |
|---|---|
| `ico` | every device four times the fins, ramp capacitors 52 fF, injection device 12 fins (same beta); the output inverters `Noutp_*`, `Noutn_*` as they were |
| `ico_bypass` (bench) | the same, so it still equals `ico` outside the pull-down and set gates |
| `band_dac` | offset and code units of 32 fins on 9.5 kohm, pass gates of 16, 16, 16, 32 and 64 fins |
| `vtoi` | every unit, mirror and input device four times the fins, 9.5 k, 4 k and 2 k, 0.8 pF on the mid-window reference (same 3.2 ns) |
| `bias` | `Nset` and `Nnbias_source` of 256 fins, `Rset` 284 ohm, sixteen replicas of 128 fins on 2.375 k, 20 pF on `nbias` (same 40 MHz corner) |
| `bias` | the charge pump's four units unchanged (8 fins, 38 k), so `icp` stays 10 uA |
| `replica_load` | dummy injection gate 12 fins, its ramp 52 fF |
| `pulse_gen` | output 18/18 fins, taper 2/3 and 5/8 fins, for the 12-fin gate |

The reference string, the window string and the bias amplifier are unchanged. Their noise relative
to the current does not depend on the master current, and they are now the largest part of the
bias cell's share (0.95 ps from `Rreference_bottom`, 0.5 ps from each amplifier device, a split of
the tuning chain at code 10 with the typical model parameters). Nothing was trimmed: the scaled
core runs a little faster by itself, since its output inverters and wire loads stay as they were,
and fmax at ss and -40 C rose from 4.87 to 5.22 GHz.

The first pulse-generator sizes, a plain scale of the output stage (14/16 or 20/24 fins), gave
10.4 and 9.6 ps instead of 11.4 ps at tt, with a peak of 98% of vdd: the narrow pulse loses swing
in the taper. A 3-fin pull-up in the first taper stage keeps its start whole.

## Runs

Every run is `signoff sim` on the schematic with the configuration's benches renamed
(`osc_scale` and the others), on the changed cells.

| row | before | after | where |
|---|---|---|---|
| lowest frequency | 2.53 GHz | 2.61 GHz | ff, 125 C |
| highest frequency | 4.87 GHz | 5.22 GHz | ss, -40 C |
| band overlap | 1.26 steps | 1.29 steps | ss, -40 C |
| band overlap, 20 DAC mismatch seeds | 0.74 steps | 1.01 steps | ss |
| slope-enhancement ratio | 13.6, 20.0, 27.6 | 16.1, 23.1, 29.7 | ss, tt, ff |
| start from both ramps high | passes | passes, 8.4 to 11.0 ns | every corner |
| duty cycle, 20 seeds, `clk_out` | 49.3 to 50.8% | 49.97 to 50.90% | ss |

| corner | fmin at -40, (25,) 125 C | fmax at -40, (25,) 125 C | least overlap | CPU |
|---|---|---|---|---|
| tt | 1.42 / 1.52 / 1.84 GHz | 7.37 / 7.36 / 7.62 GHz | 1.36 steps | 13.5 min |
| ss | 1.04 / 1.31 GHz | 5.22 / 5.34 GHz | 1.29 steps | 17.9 min |
| ff | 1.99 / 2.61 GHz | 10.42 / 10.83 GHz | 1.36 steps | 4.0 min |

The duty run (`duty_scale` at ss, 2.4 CPU-minutes, nominal 50.43% at 207.7 uA of ideal tuning
current) ran in a copy of the tree whose duty bench starts its current search at 400 uA: from
100 uA the scaled core runs near 1 GHz and the search stops with too few edges.

The injection bench (`inj_scale`) and the pulse deck (`pulse_scale`):

| figure | tt before | tt after | ss after | ff after |
|---|---|---|---|---|
| code, free-running frequency | 11, 3.987 GHz | 10, 3.986 GHz | 17, 4.000 GHz | 5, 3.945 GHz |
| beta | 0.277 | 0.289 | 0.276 | 0.248 |
| t_p (injection bench) | 11.27 ps | 11.43 ps | 18.69 ps | 5.87 ps |
| D(0) | 5.95 ps | 5.74 ps | 8.03 ps | 3.13 ps |
| pulse width, pulse deck | 11.43 ps | 11.81 ps | 18.95 ps | 6.37 ps |
| rise, fall | 5.18, 4.96 ps | 5.50, 4.47 ps | 8.22, 6.53 ps | 4.27, 3.67 ps |
| peak | 100.8% | 100.6% | 100.8% | 93.4% |
| replica pulse width | 11.71 ps | 12.04 ps | 19.22 ps | 6.58 ps |

The tt "before" column is the same two benches on the committed cells in a copy of the tree.
Before, the pulse deck gave 18.0 and 6.4 ps at ss and ff with a peak of at least 96% of vdd, and
18.4 and 6.6 ps for the replica pulse, and the model bench gave D(0) of 7.6 and 3.6 ps. The
ff pulse now peaks at 93.4%. D(t_phi) dips before the ramp start by 0.12 ps at tt and 0.65 ps at
ff, against 0.14 and 0.47 ps before, so `inj_monotonic` reads 0 there as it did. The injection
bench cost 0.9, 0.9 and 1.4 CPU-minutes at tt, ss and ff (1.7 before at tt), the pulse deck 3.7,
2.9 and 2.7.

Random jitter (`noise_scale`). Before, 4.40 ps at tt, 5.95 ps at ss and 4.51 ps at ff, with the
core at 1.83, 2.57 and 1.47 ps and the tuning chain at 3.75, 5.13 and 3.81 ps.

| corner | model parameters | kicks | `rj_rms_ps` | core | tuning chain | loop | CPU |
|---|---|---|---|---|---|---|---|
| tt | `tests/cases` | 50, 20, 10 aC | 3.40 ps | 0.96 ps | 3.18 ps | 0.68 ps | 2.7 min |
| tt | measured in the run | 50, 20, 10 aC | 2.82 ps | 1.00 ps | 2.47 ps | 0.88 ps | 4.6 min |
| tt | measured in the run | 200, 80, 40 aC | 2.80 ps | 0.95 ps | 2.47 ps | 0.88 ps | 6.7 min |
| ss | `tests/cases` | 50, 20, 10 aC | no run | | | | 0.4 min |
| ss | measured in the run | 50, 20, 10 aC | 2.40 ps | 1.48 ps | 1.80 ps | 0.47 ps | 4.6 min |
| ss | measured in the run | 200, 80, 40 aC | 2.35 ps | 1.39 ps | 1.80 ps | 0.47 ps | 6.6 min |
| ff | `tests/cases` | 50, 20, 10 aC | 3.44 ps | 2.14 ps | 2.45 ps | 1.12 ps | 3.0 min |
| ff | `tests/cases` | 200, 80, 40 aC | 2.82 ps | 0.81 ps | 2.45 ps | 1.12 ps | 3.9 min |

The model parameters in `tests/cases` were measured on the unscaled circuits. At ss their code 19
does not come down to 4.0 GHz on the scaled core (4.131 GHz at 0.20 V), and the bench stops. The
runs with measured parameters ran in a copy of the tree without the tt and ss files; the ff file
was used in both ff runs.

The kicks of fixed charge (50, 20 and 10 aC) move nodes of four times the capacitance a quarter as
far. At ff the latch and first slope-enhancement nodes then read 3.4 to 9.0 ps/fC against 0.2 to
4.0 at tt, and the core's share rose from 1.47 to 2.14 ps. Kicks four times larger (200, 80 and
40 aC, a change to the estimate's code tried in the copy alone) give the latch 0.8 ps/fC at ff
and the core 0.81 ps, and their linearity check reads 15.6% at tt and 8.1% at ss, as the unscaled
core did with the smaller kicks (15% and 7%). What is left of the tuning chain is mostly the
reference string and the amplifier of the bias cell and the ico's mirror.

`blocks.bias_start` (2%, its 100 ns deck, run by hand on the changed cells) gave 25.4, 30.0 and
18.6 ns at tt, ss and ff, against 26.3, 34.5 and 18.7 ns before. Its deck still loads `itune`
with a 16-fin copy of the ico's mirror, now at four times its current density.

Loop (`loop_scale` at tt):

| figure | before | after |
|---|---|---|
| preset code, `vctrl` | 11 | 10, 0.307 V |
| locked, cycles to settle | locked | locked, 2 cycles |
| deterministic jitter | 2.54 ps | 3.15 ps |
| reference spur | -39.3 dBc | -37.2 dBc |
| power | 0.35 mW | 1.69 mW |
| `tphi_ps`, settled detector error | -6.18 ps, -1.59 ps | -4.68 ps, -3.05 ps |
| `step_error_pct` | 10.05% | 5.46% |
| CPU | 18.5 min | 20.7 min, 29.6 s a reference cycle |

The "before" column is the `loop` bench at tt on the circuits before the low-noise bias cell
(its last run in the working tree), so its power leaves out that cell's extra 0.3 mW as well. The
pulse now lands 1.5 ps later on D(t_phi), which raises the sawtooth and the spur; both stay well
inside their limits, and the replica's trim was left as it was.
