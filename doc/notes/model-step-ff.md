# Model: the step response must run at the transistor run's code

The `loop` bench compares the detector error of the transistor loop after a 20 ps late reference
step with that of the sampled model. At ff the model corrected 19.3 ps of the step in the first
cycle and the transistors 11.5 ps, so the model overshot by 7 ps two cycles later and
`step_error_pct` read 39.2% against the specification's 20%.

## Cause

The two runs were not at the same operating point. The transistor step run starts from the bench's
preset, the highest code whose frequency at 0.20 V lies at least 0.6% below the target, with
`vctrl` trimmed to the target. The model settled at the code of the band search instead, the one
whose mid-window frequency is nearest the target. At tt and ss both rules give the same code. At ff
code 6 runs at 3.968 GHz at 0.20 V, 0.8% below 4.0 GHz and so just inside the preset's threshold,
and the preset took code 6 at 0.2208 V, while the model locked at code 5 at 0.324 V. The V-to-I
current flattens towards the bottom of the window, so the fine gain there is half that at
mid-window, and the tracking loop's kick halves with it.

| ff, schematic | code 6 at 0.221 V | code 5 at 0.325 V |
|---|---|---|
| fine gain of the tuning chain (0.2104 to 0.2312 V, 0.3125 to 0.3375 V) | 1.72 GHz/V | 3.68 GHz/V |
| fine gain of the model's fitted law over the same spans | 1.74 GHz/V | 3.65 GHz/V |
| model's first-cycle correction from the injection | 5.3 ps | 5.8 ps |
| model's first-cycle correction from the tracking loop | 6.0 ps | 13.5 ps |

The tuning-chain points are `blocks.tune` runs on the ff corner files of the first `loop` run below
(75 s of CPU, not part of the CI). The model's parts come from `tests/cases/model_ff.json` with the
injection characteristic or the pump currents set to zero in turn, the tracking part corrected for
the detuning that the injection carries in lock. The `kvco_ghz_per_v` of 3.05 GHz/V that the bench
prints is the code's average over the whole window.

The other candidates were checked in the first run's step waveforms and do not account for the
gap. The pump's charge in the step cycle lowered `vctrl` by 4.83 mV (after the 0.6 mV of the
reset pulse in every locked cycle), against 4.9 mV for the measured 197 uA for 20.0 ps into the
0.81 pF of C2. The oscillator's frequency over the cycle after the step followed the mean
`vctrl` with an apparent gain of 2.1 GHz/V, not below the static gain, so no slow response of the
V-to-I or the core shows.

## Fix

`model.step_response` takes the band, and the `loop` bench passes the preset code of its
transistor step run. The lock point at a given code does not depend on the start, so the model
settles from the `vctrl` that its law gives for the target at that code. The bench also prints the
law's fine gain at the preset code and `vctrl` (`model_fine_gain_ghz_per_v`). The step response
raises an error for a band outside 0 to 31 or one where the model does not settle into lock. The
change adds no block run and no CPU time. The model's step costs about 1.3 s of CPU at either code
at ff.

## Results

| run | code | `step_error_pct` |
|---|---|---|
| `loop` bench at ff through `signoff sim`, schematic, before the fix | 6 (model at 5) | 39.16% |
| `loop` bench at ff through `signoff sim`, schematic, with the fix | 6 | 8.11% |
| `loop` bench at ss through `signoff sim`, schematic, with the fix | 17 | 5.19% |
| model at code 10 from `tests/cases/model_tt.json` against `tests/cases/step_response_tt.csv` | 10 | 5.46% |

The transistor step run at ff is the same in both runs. Its response over the 8 cycles after the
step is -20.02, -8.49, -0.33, 3.46, 3.62, 3.10, 0.11 and -0.44 ps, and the model's at code 6 is
-19.98, -8.64, -0.35, 3.04, 2.70, 1.48, 0.64 and 0.36 ps. The largest difference (1.62 ps) is five
cycles after the step, where the transistors hold the overshoot one cycle longer.

At tt and ss the preset and the band search pick the same code by the model's law (10 at tt, with
code 11 0.65% above the preset's threshold, and 17 at ss, with code 18 0.84% above it, against fit
residuals of 0.22% and 0.42%), so the fix leaves the model's step response unchanged there. The ss
run took code 17 and gave 5.19%, against 5.2% in the sign-off run of commit bfc34da. No loop run was
made at tt. The model at code 10 gives exactly the response that the sign-off run of commit bfc34da
compared with (5.46%), and a transistor run at code 11 would have sat near the bottom of the window
and would not have agreed with it, so the tt figure of that run stands.
