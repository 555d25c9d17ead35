# Model decks: sources without breakpoints

The block measurements behind the sampled model (tuning, injection sweep, detector zero, detector
window and reset pulse, pump and window at dc, bias start, and the mismatch runs of the detector
paths and the pump) now run with the sources and drivers of the whole-loop decks:

- every edge is a single tanh edge of time in a B source, with no breakpoint inside the run, at the
  middle crossing of the linear ramp that it replaces and with that ramp's 10 to 90% time: 32 ps
  for the injection sweep's 40 ps ramp, 16 ps for the 20 ps ramps of the detector-zero, bias-start
  and detector-path decks, 2.4 ps for the 3 ps ramps of the detector deck's pulse sources;
- the bench's own `bench_buffer` (in place of the kit BUFx2) and `bench_inverter` (in place of the
  kit INVx1) square them, devices with junction areas;
- the only kit cells left are loads: the INVx2 and INVx1 on `outp` and `outn` of the tuning chain
  and the serializer load's INVx4 in the detector-zero deck, all in merged form (resistors
  shorted, a capacitor on every node inside the cell, junction areas on every device);
- no deck carries `cshunt`.

The tuning chain is shared with the oscillator, divider-at-top and injection benches and with the
noise estimate, so they take the bench buffer on `bias_en` and the merged loads as well.

## The injection pulse needs a 1 ps limit without breakpoints

With the new sources and the old 2 ps limit, the `model` bench at ff moved far more than at tt and
ss: `pulse_width_ps` 5.867 to 5.364, the foot of D(t_phi) from -20.09 to -9.22 ps,
`foot_distance_ps` 14.76 to 3.90 ps and `slope_lock` 0.437 to 0.540, and a second seed (118) lost
its injection pulse in the detector-path run (`model` bench through `signoff sim` at ff,
schematic, commit 032ec2d against commit 357c691). The injection pulse at ff is about 6 ps wide and
does not reach the rail. The ramp corners of the piecewise-linear source used to shorten the step
at the reference edge; without them the step stays at the 2 ps limit through the pulse. Scratch
copies of the ff injection deck's probe run gave:

| time-step limit | pulse width, old source and kit BUFx2 | pulse width, new source and bench buffer |
|---|---|---|
| 2 ps | 5.855 ps | 5.186 ps |
| 1 ps | 6.110 ps | 6.095 ps |
| 0.5 ps | 6.211 ps | 6.208 ps |
| 0.25 ps | 6.252 ps | 6.256 ps |

The new source with the kit BUFx2, and the old source with the bench buffer, gave 5.62 to 5.81 ps
at 2 ps and 6.24 to 6.26 ps at 0.25 ps (same scratch decks). The injection sweep and the
detector-path run now take a 1 ps limit. In the detector-path deck at ff the injection pulse of
seed 118 peaked at 47% of vdd with a 2 ps limit, 62.5% at 1 ps and 67.0% at 0.5 ps, and that of
the nominal copy at 89%, 95% and 96% (scratch copies of the `paths` deck of the runs above). With a
1 ps or 0.5 ps limit no seed drops an edge at ff, with the old sources as with the new: the
replica path that seed 108 lost at ff in the `model` bench of commit 032ec2d (and earlier) was lost
to the 2 ps limit, not to the circuit. The same bench on a scratch copy of commit 032ec2d with the
1 ps limit gave `dj_mismatch_pp_ps` 4.055 and `foot_distance_min_ps` 5.53 at ff, where it printed
no figure at 2 ps.

A 0.5 ps limit (scratch copy of commit 71f8ab9) moved the `model` bench's figures against 1 ps by
at most 0.05 ps in any time and 0.005 in `slope_lock` (0.4603 against 0.4555 at tt, 0.4628
against 0.4634 at ff), and took the mismatch runs to 50 to 52 CPU-seconds a corner.

## Figures

`model` bench through `signoff sim`, schematic, every corner; main is commit 032ec2d with the old
decks, 2 ps is commit 357c691 (new decks, old limit), 1 ps is commit 71f8ab9 (new decks, 1 ps
limit on the injection sweep and the detector paths), and main at 1 ps a scratch copy of commit
032ec2d with that limit alone.

| figure | corner | main | 2 ps | 1 ps | main at 1 ps |
|---|---|---|---|---|---|
| `slope_lock` | tt / ss / ff | 0.4363 / 0.3868 / 0.4370 | 0.4239 / 0.3697 / 0.5400 | 0.4555 / 0.3787 / 0.4634 | - / - / 0.4637 |
| `foot_distance_ps` | tt / ss / ff | 8.93 / 19.49 / 14.76 | 8.98 / 19.52 / 3.90 | 8.94 / 19.49 / 14.69 | - / - / 14.64 |
| `delta_ps` | tt / ss / ff | 3.148 / 4.525 / 1.180 | 3.130 / 4.494 / 0.887 | 3.199 / 4.512 / 1.237 | - / - / 1.173 |
| `pulse_width_ps` | tt / ss / ff | 11.426 / 18.689 / 5.867 | 11.404 / 18.748 / 5.364 | 11.662 / 18.810 / 6.153 | - / - / 6.109 |
| `detector_zero_tphi_ps` | tt / ss / ff | -6.976 / -9.860 / -5.187 | -6.979 / -9.868 / -5.177 | same as 2 ps | - / - / -5.187 |
| `replica_path_ps` | tt / ss / ff | 157.688 / 216.093 / 119.606 | 154.695 / 212.492 / 117.051 | same as 2 ps | - / - / 119.606 |
| `reset_pulse_ps` | tt / ss / ff | 43.402 / 62.579 / 31.129 | 43.388 / 62.559 / 31.132 | same as 2 ps | - / - / 31.129 |
| `bias_start_ns` | tt / ss / ff | 26.366 / 34.504 / 18.744 | 26.356 / 34.496 / 18.745 | same as 2 ps | - / - / 18.744 |
| `dj_model_pp_ps` | tt / ss / ff | 2.951 / 4.242 / 1.106 | 2.934 / 4.214 / 0.832 | 2.999 / 4.230 / 1.159 | - / - / 1.100 |
| `dj_mismatch_pp_ps` | tt / ss / ff | 5.865 / 6.850 / none | 5.907 / 6.865 / none | 5.981 / 6.883 / 4.098 | - / - / 4.055 |
| `foot_distance_min_ps` | tt / ss / ff | -0.13 / 11.04 / none | -0.01 / 11.10 / none | -0.10 / 11.07 / 5.61 | - / - / 5.53 |
| seeds without a lock point | tt / ss / ff | 0 / 0 / 1 | 0 / 0 / 2 | 0 / 0 / 0 | - / - / 0 |
| `lock_time_us` | tt / ss / ff | 1.930 / 2.130 / 1.902 | 1.930 / 2.130 / 1.902 | 1.930 / 2.130 / 1.902 | - / - / 1.902 |
| `rj_rms_ps` | tt / ss / ff | 2.7918 / 2.3533 / 2.7118 | 2.8137 / 2.3957 / 2.5838 | 2.7601 / 2.3750 / 2.6568 | - / - / 2.6844 |
| `mismatch_cpu_s` | tt / ss / ff | 24.6 / 28.2 / 26.4 | 26.3 / 30.0 / 28.3 | 38.5 / 36.2 / 42.5 | - / - / 39.8 |
| bench CPU (user) | tt / ss / ff | 227 / 191 / 211 s | 228 / 194 / 207 s | 259 / 225 / 245 s | - / - / 244 s |

The tuning points moved by at most 0.02% (0.05% at code 0 at ff), the filter, window, clamp and
dummy-buffer figures not at all and the pump offsets by at most 0.01 ps, and `drift_locks` stayed
0 at tt (fine range left -91.26% and -44.60% against -91.28% and -44.67%; with the 1 ps decks the
hot case, which slips with `vctrl` at the supply, prints its error as nan where main printed
459.92 ps). `replica_path_ps` counts from the source's
middle crossing, so it carries the bench buffer's 2.5 to 3.6 ps shorter delay against the kit
BUFx2; the detector's zero, which takes the difference of two edges of the same reference,
moved by 0.01 ps.

At ff the 1 ps decks of both commits agree within 0.1 ps in every time but `replica_path_ps`,
and within 0.0003 in `slope_lock`; the move of `slope_lock` by +0.02 to +0.03 at tt and ff, and by -0.008 at ss, comes
with the 1 ps limit.

The model's response to the 20 ps reference step (the model side of `step_error_pct`, at the lock
code, from the parameter files of the runs above) moved against main by at most 0.79%, 0.24% and
1.16% of the step at tt, ss and ff with the 1 ps decks; so the step error against an unchanged
transistor loop moves by at most that much.

The oscillator bench at tt (`signoff sim`, schematic, commit 71f8ab9 against commit 032ec2d) gave
the same `fmin_ghz` (1.8363), `fmax_ghz` 7.3713 against 7.3714, `overlap_min_steps` 1.3544
against 1.3512 at 125 C and 1.4005 against 1.4028 at -40 C, `seb_slope_ratio` 23.092 and
`startup_ok` 1 in both.
