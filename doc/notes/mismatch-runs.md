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

The pump runs 21 copies, each with a 10 uA bench bias, in one dc run for each drive state
(UP and DN, injection off and on, and the dummy state with both sources steered to the dummy
node). Each copy's operating point starts from a nodeset, the node voltages of the nominal copy in
the same state, which a run of that copy alone finds first by source stepping. From there Newton
converges in 14 to 16 iterations on the 21 copies. The dummy state is swept over vctrl at the
corner's temperature and again at -40 C. The detector paths and every 21-copy pump run use KLU.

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

The seeds' lock points run 300 cycles from the nominal lock, and 100 more at a time until settled
(up to 500 at ss). The worst seed, locked again from the analytic start over 600 cycles, moved by
at most 0.009 ps in t_phi and 0.002 ps in jitter at tt and ff, and 0.002 ps at ss.

## Cost

The mismatch part of the bench is allowed 60 CPU-seconds a corner. With the bench of commit
b06a04e it took 148.5, 108.9 and 136.2 CPU-seconds at tt, ss and ff, most of it in the pump run,
whose six dc sweeps each solved their operating point from zero with gmin stepping (700 to 830
Newton iterations each, and 2470 where gmin stepping failed and source stepping took over).

The ngspice CPU below comes from runs of `blocks.pump_mismatch` and `blocks.paths_mismatch` alone
(schematic, corner from the environment), before and after the change, one after the other on the
shared machine. CPU time on this machine varies by up to a third with the load of other jobs.

| run | tt | ss | ff |
|---|---|---|---|
| pump, one run of six dc sweeps from zero (s) | 73.7 | 48.2 | 64.1 |
| pump, nominal copy, then one run a state from its nodesets (s) | 5.7 | 6.2 | 4.5 |
| detector paths, Sparse (s) | 41.8 | 43.7 | 34.6 |
| detector paths, KLU (s) | 37.5 | 32.2 | 31.2 |

The new pump run gave the same figures as the old at every corner and seed, to 0.017 uA in the
currents (DN with injection on at ff, inside the solver's tolerance), 0.004 mV in the dummy node
and 0.005 uA in the sink current. With KLU the detector paths took the same 519 iterations over
154 time points, and no offset moved by more than 0.0001 ps at any corner. A back-to-back run of
the same paths deck at tt took 32 and 39 s with KLU against 46 s with Sparse.

Through `signoff sim` at tt, with the `model` bench of commit c9ff06c on the schematic, the
mismatch part took 46.5 CPU-seconds (detector paths 27.4 s, pump 4.3 s, model 14.8 s), and 58.8 s
(36.9, 6.8 and 15.1 s) in a run of commit 579c08d, whose bench differs only in a printed line,
beside more jobs. Every mismatch figure of both runs equals the tt column above. ss and ff
have not been run through the bench since. From the parts above and the model's 18.7 and 17.4 s
before, the part comes to about 57 s at ss and 53 s at ff.

Tried on the way, at tt:

| attempt | Newton iterations | CPU (s) |
|---|---|---|
| six dc sweeps from zero (before) | 6668 | 74 |
| the same sweeps, nodesets of the nominal copy in the dummy state | 2641 | 60 |
| one dc sweep of a state index through every state, drives and vctrl as behavioural pwl sources of the index, 3 points between states | 12724 | 231 |
| nominal copy first, then the four pumping states side by side in one run of 84 copies | 16 | 11.3 (4.5 with KLU) |
| nominal copy first (707 on one copy), then one run a state (used) | 14 to 16 a pumping state, 239 for both dummy sweeps | 5.7 |

Nodesets from the dummy state were enough for DN with injection on and for the dummy sweeps, but
UP with either injection setting, and DN with injection off, still fell back on gmin stepping. In
the pumping states the dummy node moves away from vctrl, since the buffer cannot carry the current
of the source steered to it (the nominal copy's dummy node sits at 15 and 62 mV with UP and at 256
and 501 mV with DN, at tt with vctrl at 0.2 V). The sweep through every state failed in the same
way. Newton from the previous state did not converge within 1000 iterations (three copies, `itl2`
200 and 1000), and every failure fell back on gmin stepping. The run of 84 copies converged in 16
iterations, but Sparse's reorder took 3.9 s and each iteration cost several times that of a
21-copy run. The detector paths' stop cannot be brought in, since the last seed's `ref_edge`
crosses at 237 ps at ss against the stop at 250 ps.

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
