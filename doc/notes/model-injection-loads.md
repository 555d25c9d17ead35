# Model: the injection characteristic on the loop's loads and pulse path

The model takes D(t_phi) from an injection sweep and places it on the t_phi axis that the
detector zero fixes. The two came from different circuits. The detector zero ran on the oscillator
with the whole loop's loads (`out_buffer` into the serializer load, the dummy `out_buffer`, the
divider, the divided path's retimer and the wire loads) and on the loop's own pulse path
(`ref_buffer`, `edge_latch` and `pulse_gen`, with the replica `pulse_gen`, its latch, load and
retimer on the same nodes). The injection sweep ran on the tuning-chain deck, whose `outp` and
`outn` carry a kit INVx2 and INVx1 each, with `pulse_gen` driven straight from `ref_buffer` and no
wire loads. On that deck D reached each delay 1.9 to 2.8 ps earlier in t_phi than on the loop's
loads, so between -6 and 6 ps the model's D was 0.7 to 1.3 ps larger.

The sweep now runs on the detector zero's deck. One template holds the circuit for both, and the
two decks differ only in their sources and their runs. In the sweep the reference edge moves with `tref` between
the runs of one ngspice deck, at the 1 ps time-step limit as before, and the divided path's retimer
takes its data from a source held low. The definitions of t_phi and D, the phase points, the probe
run for the pulse latency and the fields that the sweep returns are unchanged. The detector zero's
deck is the same text as before, and `detector_zero_tphi_ps` did not move. Each pulsed run must
start `ramp_a` within 1 ps of the free run, since a deck that needed another latch preset would
start at another phase. In the runs below no pulse moved that edge by more than 0.009 ps. The
injection bench keeps its own deck, which measures the oscillator and `pulse_gen` alone.

All figures are from the schematic. The runs before are the `model` bench in the clean-clone
sign-off of commit 4f2c67f and, for CPU time, the same bench through `signoff sim` on commit
d37289f, whose code is the same. The runs after are the `model` bench through `signoff sim` on
commit b50db19. The first table and the CPU time of the injection runs come from
`blocks.injection` called alone on commits d37289f and b50db19, at the corner's settings and with
`vctrl` for 4.0 GHz from the committed model parameters. D at a given t_phi is the linear
interpolation of the sweep.

| D at ff, code 6, `vctrl` 0.2206 V | t_phi = -6 ps | t_phi = -3 ps | t_phi = 0 ps |
|---|---|---|---|
| loop's loads, commit b50db19 | 1.151 ps | 2.786 ps | 4.437 ps |

The old deck at this point stopped on a time step too small in one of its 17 runs (t_phi = 15 ps),
so it gave no sweep there. At the bench's own lock codes the sweep moved as follows (`model`
bench, printed sweep).

| D at t_phi = -6, -3, 0 ps | before | after |
|---|---|---|
| tt, code 10, `vctrl` 0.3061 V | 3.938, 5.165, 6.245 ps | 2.594, 4.012, 5.270 ps |
| ff, code 5, `vctrl` 0.3232 V | 2.302, 3.993, 5.338 ps | 1.137, 2.769, 4.408 ps |

The `model` bench's printed figures that changed:

| figure | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| `injection_period_ps` | 250.198 | 250.012 | 250.533 | 250.391 |
| `pulse_width_ps` | 12.172 | 12.352 | 8.807 | 8.917 |
| `lock_vctrl` | 0.3076 | 0.3070 | 0.3239 | 0.3236 |
| `delta_ps` | 3.477 | 2.156 | 2.696 | 1.450 |
| `tphi_lock_ps` | -7.010 | -7.003 | -5.275 | -5.273 |
| `error_lock_ps` | 0.031 | 0.024 | 0.060 | 0.058 |
| `slope_lock` | 0.4656 | 0.4302 | 0.5731 | 0.5050 |
| `foot_ps` | -15.99 | -29.99 | -29.99 | -29.97 |
| `foot_distance_ps` | 8.98 | 22.99 | 24.71 | 24.69 |
| `dj_model_pp_ps` | 3.260 | 2.021 | 2.527 | 1.359 |
| `dj_mismatch_pp_ps` | 4.891 | 3.829 | 4.608 | 3.661 |
| `foot_distance_min_ps` | 5.52 | 19.53 | 20.97 | 20.95 |
| `slope_mismatch_min` | 0.3781 | 0.2932 | 0.3044 | 0.0064 |
| `enable_tphi_min_ps` | -11.33 | -9.82 | -7.97 | -6.72 |
| `enable_settle_cycles` | 51 | 29 | 14 | 3 |
| `start_late_tphi_min_ps` | -45.09 | -46.37 | -23.41 | -24.64 |
| `start_early_tphi_min_ps` | -19.99 | -21.42 | -26.21 | -26.12 |
| `pole_max_inj_on` | 0.98019 | 0.97958 | 0.96971 | 0.96851 |
| `rj_rms_ps` | 2.7261 | 2.7837 | 2.5192 | 2.5762 |

`lock_time_us` stayed at 1.930 us (tt) and 1.902 us (ff), and every figure of the tuning, the
detector, the pump and the filter is unchanged. The drift case at tt still does not lock
(`drift_locks` 0). `mismatch_cpu_s` reads the machine's load and is left out of the table.

D keeps a bump and a trough ahead of its rise at both corners. At ff it rises to 0.86 ps at
-16 ps, falls to 0.30 ps at -9 ps and rises from there, and two mismatch seeds now lock in the
trough (seed 117 at -8.65 ps with a slope of 0.094, seed 119 at -9.01 ps with 0.006). The foot is
taken where D first leaves its early value by 0.5 ps, which the bump does at -20 ps at ff and now
at tt as well (0.593 ps against 0.029 ps), so `foot_ps` reads -30 ps at both corners and
`foot_distance_min_ps` (19.53 ps at tt, 20.95 ps at ff) does not see the trough that these seeds
lock in. At tt the row's figure rose from 5.52 ps for this reason, and not because the lock points
moved away from the rise of D.

The injection runs (`inj_free` and `inj_sweep`) cost more on the larger deck. The whole bench
took 60 s more at each corner, and the pump fault runs the same bench again at every corner.

| CPU seconds, user and system | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| `inj_free` | 4.2 | 14.3 | 4.4 | 14.8 |
| `inj_sweep` | 21.1 | 80.6 | 22.0 | 77.2 |
| `model` bench | 224 | 283 | 219 | 279 |

The foot is now the bottom of the rise of D that holds the lock point, walking down the sweep from
the lock point while D falls, and no earlier than the old rule's. It reads -15.99 ps at tt and
-8.97 ps at ff, and `foot_distance_mismatch` then misses at ff (-0.05 ps on commit 9d678a4, seed
119 in the trough; -1.16 ps with the model's detector offset on commit dea0297), which stands
pending with the pump's offset that scatters the seeds' lock points.
