# Impulse-sensitivity run without the unkicked transient

The impulse-sensitivity deck of the random-jitter estimate (`noise_isf`) ran the oscillator twice
for 32.5 ns at the 2 ps step: once with the 120 kicks and once with the same sources at zero
amplitude, whose edges were subtracted from the kicked run's. It was the largest single run of the
`model` bench, which runs it at every corner, and of the `noise` bench. Each run took 17645 time
points and about 53600 Newton iterations, nearly all of it in device evaluation.

The unkicked run is now left out. The kicked run runs free for five periods before the first kick,
pauses for four periods after the `ramp_b` and `lat_b` series, and runs free for five periods after
the last kick has settled. The free-running edges are fitted to these stretches (one period, a
drift linear in time, an offset per ramp and stretch), and each kick's delay is read against them
as before. The bias points of the cycle and the ramp's swing and slope come from the last
free-running stretch. The kicks, their charges, phases, spacing and the 2 ps step are unchanged.

The free-running period drifts by about 3 fs at tt and ss over the first 14 ns as the bias
settles, and by about 45 fs at ff, so the fit needs the pauses. A fit to the end stretches alone,
tried on one run at tt, moved the delays by about 1 fs, as much as the scatter of the mean of a
latch node's 20 delays. Zero-charge breakpoints placed in the free stretches at the kicks' pace
were tried at ss, since the kicks' breakpoints could shift the period. They moved the ISF further
from the two-run figures (the dc of `ramp_a` by 2.3% against 0.7%) and were not kept.

## Cost

| corner | time points before | after | Newton iterations before | after | CPU before | after |
|---|---|---|---|---|---|---|
| tt | 2 x 17645 | 19895 | 107220 | 60627 | 206 s | 118 s |
| ss | 2 x 17644 | 19890 | 108194 | 61224 | 182 s | 89 s |
| ff | 2 x 17646 | 19900 | 104074 | 58877 | 197 s | 98 s |

The iterations fall by 43% at every corner and the CPU by 43% to 51%. The figures are the
`noise_isf` decks that the `model` bench runs wrote, run again by ngspice alone, at most two at a
time on this machine (CPU of the process, iterations from `rusage`). The whole `model` bench
through `signoff sim` took 514, 356 and 404 CPU-seconds at tt, ss and ff before (commit bb56768)
and 445, 363 and 416 after (commit 4acf7e2). Other jobs shared the machine, and the two-run deck took between 141
and 213 CPU-seconds in runs of the same size, so the bench totals carry that spread.

## Results

`rj_rms_ps` from the `model` bench through `signoff sim` (schematic, estimate with the BSIM-CMG
default noise parameters):

| corner | before (bb56768) | after (4acf7e2) |
|---|---|---|
| tt | 2.7919 ps | 2.7918 ps |
| ss | 2.3567 ps | 2.3533 ps |
| ff | 2.7306 ps | 2.7118 ps |

ISF of each kicked node (rms and dc over the cycle, ps/fC), before from the `model` bench runs and
after from a separate run of the new deck with the same model parameters, trim and kicks as the
bench runs after:

| node | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `ramp_a` rms, dc | 3.755, -2.732 | 3.755, -2.731 | 3.389, -2.561 | 3.400, -2.579 | 4.515, -3.235 | 4.376, -3.092 |
| `ramp_b` rms, dc | 4.276, -2.982 | 4.273, -2.976 | 3.392, -2.537 | 3.402, -2.548 | 4.946, -3.375 | 4.193, -2.867 |
| `lat_a` rms, dc | 0.277, 0.065 | 0.260, 0.077 | 0.649, 0.373 | 0.646, 0.351 | 1.305, 0.078 | 0.763, 0.289 |
| `lat_b` rms, dc | 0.280, 0.063 | 0.271, 0.082 | 0.658, 0.350 | 0.654, 0.318 | 1.256, -0.021 | 0.833, 0.357 |
| `sharp_a` rms, dc | 4.114, 1.370 | 4.107, 1.428 | 5.978, 2.577 | 5.955, 2.471 | 3.911, 1.115 | 3.755, 1.328 |

At tt and ss the curves differ by 6 to 9 fs rms a kick, and the unkicked run's own edges scatter
by 10 fs rms about a smooth line at tt, from the kicks' breakpoints. The difference between
neighbouring phases, a measure of that scatter in the ISF, is the same in both within 15%. At ss
the single run reads the dc of every node 2 to 4 fs a kick lower (0.4% and 0.7% on the ramps, 6%
and 9% on the latch nodes, 4% on `sharp_a`), one to two times the scatter of a 20-kick mean. At ff
the edges of the unkicked run scatter by 60 fs a period and do not cancel in the difference, so
the two-run latch ISF jumps by up to 2 ps/fC between neighbouring phases. The single run cuts that
scatter by a third to a half on the latch nodes (0.8 against 1.5 ps/fC on `lat_a`) and by 70% on
`ramp_b`, which accounts for its lower rms there at ff. The linearity check read 9 ratios at every
corner, worst 20.4%, 7.6% and 16.7% at tt, ss and ff (19.8%, 8.1% and 18.3% before). The `noise`
bench uses the same code and was not run.
