Moved from the README section Doubled wire loads, where `make wireload` (`benches/wireload.py`) wrote it from its run of a clean clone of commit 9f7b0d8, started on 2026-12-23 at 22:21 UTC with JOBS=3 (24 runs of `signoff sim`, 157 CPU-minutes and 34 minutes), and not run again. The figures are from the schematic, every one from a transistor bench.

A margin is the distance to the limit as a share of the limit, negative where the row fails, and a 0/1 row shows pass or fail.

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
