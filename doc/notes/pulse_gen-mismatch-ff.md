# pulse_gen: runt pulses under mismatch at ff

At ff the `model` bench's mismatch run lost seed 108 in the replica path (commit b06a04e). Its
replica pulse peaked at 0.44 V and its injection pulse at 0.50 V, so `pulse_latch` did not set and
`ref_edge` never rose. Drawing seed 108 on one cell at a time puts the whole failure in the two
`pulse_gen` copies. With the replica `pulse_gen`'s draws alone the replica pulse peaks at 0.45 V
and `ref_edge` is lost, and with the injection `pulse_gen`'s alone the injection pulse peaks at
0.50 V. The draws of the other cells move the edges by 0.3 ps at most and leave both pulses
above 0.64 V. No single device causes it. The nand pull-up `Npa_a` carries the largest draw
(+27 mV), but on its own it lowers the peak by 4 mV. Each group of the draws that narrow the
pulse (the nand pull-down, the late-edge nor, the delay stage) lowers the peak by 27 to 56 mV,
and together they leave a runt.

The cause is the ratioed end of the pulse. `late` falls slowly, because it follows the slow
delay stage, so the pulse ends where the nand pull-up `Npa_b` wins against the weakening stack of
two 3-fin devices. The width at ff (6.4 ps nominal) was then only just above the width at which
`pulseb` still reaches ground, and seed 108 shortened it below that point with draws of one to
three sigma on several devices. The 20 seeds at ff gave injection pulse peaks down to 68% and
52% of vdd (seeds 108 and 118), against 93% in the nominal copy.

The nand stack now has 6 fins a device, so `pulseb` reaches ground within the short overlap at
ff, and `Npa_b` has 3 fins to end the pulse against it. The delay stage's pmos went from 40 nm to
20 nm and the nor's `late` pull-down from 3 fins to 2, which brings the width at tt back near its
old value. The width now tracks the corners less steeply, with 12.5 ps at tt and 8.8 ps at ff
(`pulse` bench) and 18.2 ps at ss (nominal copy of the detector-path deck, where the `pulse` bench
was not run). The latency from the reference fell by 1.56 ps at tt and 1.28 ps at ff, because the
stack is faster. This is common to both pulse generators, so the replica path follows it and
the detector's zero in t_phi does not move with it (-5.21 ps at ff in the `model` bench against
-5.18 ps in the model reference). The wider pulse changes D(t_phi) itself.

## Figures

| figure | before | after | run |
|---|---|---|---|
| injection pulse width, tt / ff | 11.81 / 6.37 ps | 12.47 / 8.77 ps | `pulse` bench through `signoff sim`, schematic |
| injection pulse peak, tt / ff | 100.6% / 93.4% | 101.2% / 100.8% | same runs |
| injection pulse latency from the reference, tt / ff | 28.97 / 22.35 ps | 27.41 / 21.07 ps | same runs |
| replica pulse width, tt / ff | 12.04 / 6.58 ps | 12.67 / 8.92 ps | same runs |
| `pulse_latch` set delay, tt / ff | 7.3 / 5.5 ps | 7.3 / 5.5 ps | same runs |
| least pulse peak over 20 seeds at ff, injection / replica | 51.6% / 59.6% | 96.5% / 95.9% | detector-path deck of `blocks.paths_mismatch`, scratch script |
| least pulse peak over 20 seeds at ff with 1.5 times the sigma, injection / replica | not run | 92.9% / 94.1% | same deck |
| least pulse peak over 20 seeds at tt / ss, replica | 96.1% / not run | 99.1% / 99.4% | same deck |
| least pulse width over 20 seeds at ff, injection / replica | 0.32 / 1.92 ps | 7.30 / 7.54 ps | same deck |
| seeds that drop an edge, tt / ss / ff | 0 / 0 / 1 (108) | 0 / 0 / 0 | `blocks.paths_mismatch` alone at each corner, scratch script |
| lock-point offset, worst seed, tt / ss / ff | 1.30 / 1.93 / 1.03 ps | 1.27 / 1.94 / 0.89 ps | same runs |
| replica-path offset, worst seed, tt / ss / ff | 1.12 / 1.69 / 1.41 ps | 1.09 / 1.70 / 0.70 ps | same runs |
| deterministic jitter at ff, nominal / worst seed | 1.11 / 3.89 ps (19 seeds) | 2.59 / 6.58 ps | `model` bench at ff through `signoff sim` |
| least foot distance and least slope over the seeds at ff | 5.58 ps, -0.152 (19 seeds) | 15.45 ps, -0.162 | same runs |
| lock point at ff: `tphi_lock_ps`, `slope_lock`, `foot_distance_ps`, `delta_ps` | -5.87 ps, 0.429, 14.06 ps, 1.18 ps | -5.35 ps, 0.640, 24.66 ps, 2.76 ps | same runs (before from the model reference, commit 74dff25) |
| deterministic jitter at tt, nominal / worst seed | 2.95 / 5.87 ps | 3.32 / 6.43 ps | `model` bench at tt through `signoff sim` |
| least foot distance and least slope over the seeds at tt | -0.13 ps, -0.003 | -0.03 ps, 0.029 | same runs |
| lock point at tt: `tphi_lock_ps`, `slope_lock`, `foot_distance_ps`, `delta_ps` | -6.90 ps, 0.458, 9.13 ps, 3.34 ps | -7.06 ps, 0.483, 8.99 ps, 3.54 ps | same runs (before from the model reference, commit 74dff25) |

The before figures are from the circuits of commit b139864 and the after figures from commit
1d16ac2, with sigma 10 mV/sqrt(nfin) and seeds 101 to 120. The offsets and the model figures
before are from the `model` bench runs of the design note "Mismatch runs of the detector paths
and the charge pump", and the detector paths alone at ff on b139864 gave the same offsets. The
detector-path runs took 38, 48 and 47 CPU-seconds at tt, ss and ff, each `pulse` bench 3.5 to 4
CPU-minutes, and the `model` bench 8.9 CPU-minutes at ff and 7.8 at tt (mismatch part 141 and
134 s). The `model` bench was not run at ss.

With the wider pulse at ff the model's lock point lies 10.6 ps further from the foot of D(t_phi)
and its slope rose from 0.43 to 0.64, but its detuning at lock rose from 1.18 to 2.76 ps and the
nominal deterministic jitter from 1.11 to 2.59 ps. The worst seed (101) sets the 6.58 ps through
its pump offset of up to 16.1 ps (design review C1), which moves its lock point 9 ps later on D.
At tt the pulse is 0.66 ps wider and 1.56 ps earlier, and the model's lock point moved by 0.16 ps
in t_phi and 0.14 ps in its distance to the foot against the model reference. The nominal
deterministic jitter there rose by 0.37 ps and that of the worst seed by 0.56 ps, and seed 119
still locks on the foot (design review C1). The `loop` bench has not been run on the change, so
the transistor loop's jitter at ff (1.57 ps before) is not known.

## Landed after the whole-loop decks were rebuilt

With the pump's series mirrors and this change merged, the `model` bench at ff once stopped in the
pump's mismatch run and the `loop` bench at ff on a time step too small at 107 ns (commits e682609
and 8493d97), so the change first stayed on its own branch. Both stops came from decks since
rebuilt without source breakpoints (design notes "Loop simulation time" and "Model decks: sources
without breakpoints"). On main of commit 93b0e0f with this change alone (branch pulse14, commit
01c717b, `signoff sim` of each bench, schematic):

| figure | ss | ff |
|---|---|---|
| `pulse` bench: injection pulse width, peak | 18.14 ps, 100.6% | 8.77 ps, 100.8% (tt 12.47 ps, 101.2%) |
| `model` bench: seeds that drop an edge | not run | 0 of 20 |
| `model` bench: deterministic jitter, nominal / worst seed (`dj_mismatch`) | not run | 2.40 / 6.21 ps, the worst set by the pump offset (16.1 ps) |
| `model` bench: least foot distance over the seeds | not run | 15.5 ps |
| `loop` bench: locked, settle cycles | locked, 3 | locked, 2 |
| `loop` bench: deterministic jitter, spur | 4.01 ps, -34.96 dBc | 2.86 ps, -37.81 dBc |
| `loop` bench: step agreement, first-cycle correction difference | 6.51%, 0.0485 | 2.32%, 0.070 |
| `loop` bench: CPU | 1035 s | 1061 s |

Against the sign-off of commit 77165bf the ff loop's jitter rose from 1.75 to 2.86 ps and its spur
from -42.5 to -37.8 dBc, since the wider pulse raises the detuning at lock, as in the model above.
The first-cycle correction at ff stays unmet (0.070 against 0.05).
