# Mismatch runs of the detector paths and the charge pump

The `model` bench runs the detector paths and the charge pump under threshold mismatch
(`delvtrand`, sigma 10 mV/sqrt(nfin), seeds 101 to 120) and locks the sampled model once per
seed, as described in the model reference (section "Mismatch"). The figures below are from one
`model` bench run through `signoff sim` at each corner on the schematic, with the bench of commit
b06a04e (one bench, so every figure at a corner comes from the same run). Every lock point,
offset in the model and jitter figure is a model figure.

## Runs

The detector paths are one transient of 21 copies. It starts from rest (`uic`) with the latches
preset cleared, and the divided path's retimer is clocked once with its data low before the edge
that counts, as `outp` clocks it every cycle in the loop. In a run of the nominal copy and two
seeds at tt this start gave the same zero and offsets as a start from the solved operating point
to within 0.015 ps, in 5.4 CPU-seconds against 17.3, since that operating point needs dynamic
gmin stepping. In the same run a 2 ps step limit moved the offsets by at most 0.015 ps against
1 ps. A 3 ps limit moved them by 0.16 ps and was not used.

The pump is one dc run of 21 copies, each with a 10 uA bench bias. With a bias cell in every
copy the same run had not finished after 147 CPU-seconds at tt and was stopped. Each drive state
is a dc sweep of its own, and each sweep solves its operating point again with gmin stepping,
which is most of the run's cost. One sweep through every state, the drive ramped between states
by a behavioural source, gave the same currents to 0.01 uA with two seeds but fell back on gmin
stepping about ten times and cost more.

## Results

| figure | tt | ss | ff |
|---|---|---|---|
| lock-point offset, worst seed (ps) | 1.30 | 1.93 | 1.03 |
| replica-path offset (review D3), worst seed (ps) | 1.12 | 1.69 | 1.41 |
| seeds whose detector paths drop an edge | 0 | 0 | 1 (108) |
| pump offset, worst seed and point, injection off / on (ps) | 17.2 / 14.6 | 23.4 / 28.1 | 16.1 / 12.1 |
| dummy node error at the window ends, worst seed (mV) | 219 | 157 | 288 |
| current left in the dummy buffer's sink at the window ends, least seed (uA) | 0.00 | 0.01 | 0.00 |
| dummy node error within 25 mV of the window top, corner temperature / -40 C (mV) | 232 / 268 | 144 / 200 | 313 / 313 |
| deterministic jitter of the model, nominal (ps) | 2.95 | 4.24 | 1.11 |
| deterministic jitter of the transistor loop (ps, sign-off of 8ba82df) | 2.86 | 3.07 | 1.57 |
| deterministic jitter, worst seed (ps) | 5.87 | 6.85 | 3.89 (19 seeds) |
| distance of the lock point to the foot of D, least seed (ps) | -0.13 | 11.04 | 5.58 (19 seeds) |
| slope of D at the lock point, least seed | -0.003 | 0.236 | -0.152 (19 seeds) |
| CPU of the mismatch part of the bench (s) | 148.5 | 108.9 | 136.2 |

The seeds' lock points run 300 cycles from the nominal lock, and 100 more at a time until settled
(up to 500 at ss). The worst seed, locked again from the analytic start over 600 cycles, moved by
at most 0.009 ps in t_phi and 0.002 ps in jitter at tt and ff, and 0.002 ps at ss.

## Cost

The mismatch part of the bench took 148.5, 108.9 and 136.2 CPU-seconds at tt, ss and ff
(detector paths 39.9, 39.2 and 47.7 s, pump 92.4, 51.1 and 71.1 s, model 16.3, 18.7 and 17.4 s),
against the 60 CPU-seconds a corner allowed for it. The whole `model` bench took 537, 435 and 486
CPU-seconds of user time against 401 at tt before (commit 377e557), with the three corners and
other jobs sharing the machine. The pump's operating points are the largest part. Each of its six
sweeps starts from scratch, and a way to solve them once, or with fewer seeds' copies a sweep, is
still needed.

No row holds the dummy node's error. A limit from the offset budget needs the capacitance of the
pump's source nodes, which the run does not measure, and the buffer already runs out of current.

## Failures

The pump offset misses the plan's 2 ps budget by a factor of six to fourteen. UP minus DN with
injection on spreads by 11% (one sigma) at mid-window at tt, 8% at ss and 15% at ff, on top of
the systematic slope of review C1. The DN current is copied through a 4-fin pmos leg and a 4-fin nmos diode, and the UP
current from a 4-fin diode, so each mirror carries 5 mV of threshold sigma. The mirrors need
several times the fins at the same current density, or the servo of review C1.

The dummy buffer runs out with injection on (review C3). Its output sink ends at 0 uA at a window
end with 9 of 20 seeds at tt and 18 at ss, and at ss the nominal copy runs out at the window top
(0.02 uA, dummy node 54 mV below `vctrl`) at 125 C. The 20 uA source of the buffer is smaller than
DN minus UP, so it needs a larger source or a class-AB output. At -40 C the nominal copy holds the
dummy node within 0.7 mV of `vctrl` near the window top at every corner, so the input pair's headroom alone
(review C4) is not the cause.

The lock point under mismatch reaches the foot of D at tt (seed 119, 0.13 ps before the foot, and
seed 117 0.19 ps after it, both with a slope near zero), and at ff four seeds lock with a slope
below zero. Both come from the pump offset, which moves the lock point by up to 10 ps, against the
1.9 ps of the detector paths.

At ff seed 108 drops the replica path: its injection pulse reaches 0.50 V against 0.69 V in the
nominal copy, and `ref_edge` stops at 0.37 V, so the phase detector would see no reference edge.
This is the narrow replica pulse of review C5 at ff. The bench prints no jitter, foot distance or
slope over the seeds at ff for that reason, so their rows fail there as not measured. The
cause and the `pulse_gen` resize that removes it are in the design note "pulse_gen: runt pulses
under mismatch at ff".
