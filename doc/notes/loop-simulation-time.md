# Simulation time of the whole loop

The first whole-loop runs at tt took about 33 Newton iterations a time point, and 0.5 ns of the
loop cost 61 s (44295 iterations, 1360 accepted and 401 rejected points). Removing blocks one at a
time pointed at the edge latches, but each of them was static in that window. The cause was the
default absolute current tolerance of 1 pA: the leakage of the slvt and lvt devices and the 1 GOhm
shunts keep many nodes from meeting it. With `abstol=1e-10` the same 0.5 ns took 2.6 s (1398
iterations, 508 points). Raising the iteration limit or the charge tolerance changed nothing
(scratch runs at tt, all with `rshunt=1e9`). The configuration's `[spice]` options now carry
`abstol=1e-10`; 100 pA stays far below every bias and pump current of the IP.

The earlier runs started with `uic`, where the bias cell takes 10 to 20 ns to come up and the
oscillator does not run, so their times said nothing about the loop. The loop bench now starts from
the operating point with the oscillator's latch, `vctrl` and the edge latches preset by `.ic`.

The loop bench first ran with a 1 ps time-step limit, which cost 35.7 s of CPU a reference cycle
at tt on the sign-off machine. With a 2 ps limit the same 24-cycle run at tt took 21.7 s a cycle
and gave 2.445 ps of deterministic jitter against 2.463 ps, a spur of -39.26 dBc against -39.32
dBc, and the same lock point within 0.01 ps (`loop` bench through `signoff sim`, schematic, both
on the circuits of commit 4e36ffe except for a second `edge_latch` in the replica path). The
truncation-error control still shortens the step on every edge, so the bench now runs at 2 ps.

A profile of the whole loop at tt (1.5 ns from the operating point, `rusage all`) showed the 4 ps
limit binding at almost every point (383 points, none rejected) and 3.75 Newton iterations a point,
with the device load 87% of the time; device bypass changed nothing. The operating point itself
took 24 s, most of it in dynamic and true gmin stepping, which both fail on this circuit before
source stepping succeeds; with `gminsteps=0` it took 6 s. Over 3 ns of the same start, a relative
tolerance of 2e-3 moved no `outp`, `clk_out` or `div_edge` edge by more than 0.04 ps against the
default 1e-3 and cut the transient by about 12%, while a 5 ps limit moved them by up to 1.5 ps
(scratch runs of the bench's alignment deck at tt, schematic, commit 42431fa). The three
whole-loop decks of the loop bench then ran at 2e-3 without gmin stepping, and in the clean-clone
sign-off of commit 392795f the lock run at ff stopped 44 ns in with "timestep too small" at an
internal node of the reference's kit buffer. Back at the default tolerance, still without gmin
stepping, it stopped the same way 56 ns in at the injection node (clean-clone sign-off of commit
5775108). The same deck run again with gmin stepping, and once more with a 3.9 ps limit, went on
past that point (scratch runs at ff, schematic). The decks are back at their earlier settings, and
a whole-loop run that stopped on a time step too small was run once more with a 3.9 ps limit.

In the clean-clone sign-off of commit 8ef1295 the step run at ff stopped on a time step too small
at 21 ns (injection node) and again at 27 ns with the 3.9 ps limit (oscillator latch node), and a
`loop` bench run at ff with the preset search back at 2 ps stopped the same way at 32 ns at the
reference buffer (`signoff sim`, schematic). tt and ss ran through.

The failing decks of those sign-offs, run again by hand on the same netlists, stopped at the same
times, so the failure is repeatable. At the point of failure the time step had fallen to 5e-24 s,
where the capacitors' companion conductances dwarf every device, and Newton still did not converge.
That points at nodes with no capacitance of their own (device-internal nodes of the OSDI models
and the resistive pieces of the kit cells' parasitic networks). The named node changed from run to
run, and the phase detector was static at that moment. Scratch runs of the 4 ps step deck of
8ef1295 at ff (schematic):

| change | outcome |
|---|---|
| none | stops at 21.28 ns (injection node) |
| phase detector of commit eb9665a | runs through |
| Newton limit of a time point raised from 10 to 50 | stops at 21.28 ns |
| Gear integration | stops at 22.56 ns (reference buffer) |
| trapezoidal damping `xmu=0.4` | runs through |
| `cshunt=1e-17` | runs through |
| `cshunt=1e-18` | runs through |

With `cshunt=1e-18` the lock deck of the sign-off of 5775108, which had stopped at 56 ns, also ran
its 82 ns. The whole-loop decks now carry `cshunt=1e-18`, 1 aF from every node to ground, under 1%
of the smallest wire load; it adds capacitance where the failure points, instead of changing the
integration. The earlier phase detector getting through is read as chance: its edges fell
elsewhere, and the rebuilt detector only moved where the solver met the weak nodes.

## Time step too small at the reference's breakpoints

The design review (finding Q1) recorded two `loop` runs with a 45% and a 55% duty reference and
30 ps edges that stopped on a time step too small at 36.8 ns (ss) and 32.3 ns (ff), with `cshunt`
in the deck. Scratch copies of the ff deck still stopped at 32.328 ns with every kit cell replaced
by devices with junction areas, the hold pins driven through resistors, 1e-17 F on every node,
trapezoidal damping `xmu=0.45`, or a 10 ps RC between the reference source and its driver. With
the reference's piecewise-linear times rounded to 1 ps the stop fell exactly on a rising-edge
breakpoint of the reference; with the gate-tunnelling model off in a copy of the model card it
moved one reference cycle on, to the next rising-edge breakpoint; with the reference a sine
squared by the same driver, so that the deck had no breakpoint, it ran through to 44 ns. The node
that ngspice names at the stop is the last ideal source of the deck (`vhold_high#branch`) and says
nothing. The stops of the earlier sections moved with `cshunt`, the damping and the time-step
limit because each moved where the integration met the next reference breakpoint.

Cause: the reference's breakpoints. ngspice places a time point on every corner of a
piecewise-linear or pulse source, and its transient loop (read in ngspice's source) drops to
first-order integration there with the step cut to a tenth of the last one; a point that does not
converge is retried with an eighth of the step until the step reaches its minimum. On the rising
reference edges of these decks that restart did not converge down to a step of 5e-24 s.

Fix: no source of a whole-loop deck has a breakpoint inside the run. The `loop` bench's
reference is a squared sine (`sources.Clock`) whose steps are smooth phase moves, held low
before its first edge by a smooth tanh gate, and the alignment pre-run's single edge is a tanh
(`sources.Edges`). The bench's own buffer of `benches/drivers.sp` squares the reference and drives
`enable` and `inject`; `div4` and `phase_ok` each drive a bench inverter; the serializer load's
kit INVx4 cells come in merged form (`ngspice.merged_kit_cells`, no node without capacitance).
No deck carries `cshunt` any more. The closed-loop composer (`benches/loop_compose.py`) drives
its reference the same way.

### Three faults that the new decks showed

- **Detector latches in the operating point.** The first run of the new deck at tt found the
  detector's UP latch at 0.35 V and DN set in the operating point (`xpfd.u_q`, `xpfd.d_q`), so DN
  pumped `vctrl` from 0.307 V to 0.102 V before the first reference edge and the loop did not
  lock (59.5 ps of deterministic jitter). With the kit buffers the operating point had happened to
  leave both clear. Both latches are now preset clear by `.ic`, as the edge latches were.
- **The divider's counter in the operating point.** At ff and N = 12 the operating point left the
  divide-by-3/4 counter between states (`first` and `next` at 0.348 V), from which it had counted
  16 periods in its first divided interval (note Loop bench at N = 12 and at 281.25 MHz). Both
  counter flops now start at 0 with their master and slave nodes to match; a scratch run of the
  deck at ff, N = 12, code 2, 0.3115 V then counted 12 and 12 periods in its first two divided
  intervals.
- **A 4 ps time-step limit is too coarse for the injection pulse at ff.** Without breakpoints the
  step stayed at its 4 ps limit through every reference edge (36 time points in the 140 ps of the
  edge). At ff and N = 12 the replica pulse then reached 0.38 V and never set `ref_edge`, so the
  alignment pre-run stopped the bench. The same pre-run deck run by hand gave an injection pulse of
  0.46 V at 4 ps (and with `trtol=1`, which left the 36 time points as they were), 0.68 V at 2 ps
  and 0.70 V at 1 ps, at 36, 52 and 86 s of CPU (scratch runs at ff, schematic). The whole-loop
  decks run at 2 ps.

The preset's oscillator runs with the tuning bench's loads. In the whole loop it ran at
3.9996 GHz at tt and 3.9922 GHz at ff at the preset `vctrl` (alignment pre-runs of the `loop`
bench, schematic), so at ff the loop settled 3.7 mV above its preset. The bench now measures the
frequency in one pre-run of the whole loop before the first divided edge starts the pump, moves
`vctrl` by the preset's gain, and aligns the start with a second pre-run.

### Cost and the runs of the new bench

With the preset of the filter from the model's settled state (design review Q2) the lock run
needs the injection's pull-in from the 60 ps early start and the 8 measured cycles after it. The
two reference steps run beside it in a second whole run from the model's settled filter and
detector error (6 cycles, the 20 ps step, 12 cycles, the 4 ps step, 2 cycles), each run on its
own core, so the bench takes about the wall time of one run.

At the 4 ps limit the first runs of the new deck at tt cost 15 CPU-s a reference cycle, against
about 35 s for the earlier deck with its breakpoints, kit cells and `cshunt` on the same machine
(the sign-off figure that the design review recorded). At 2 ps they cost 18 to 21 CPU-s a cycle.

The runs below are `loop` bench runs through `signoff sim` (the slow-edge and `make loop` runs
with `LOOP_DUTY`, `LOOP_EDGE`, `LOOP_RATIO` and `LOOP_FREF`), schematic, two benches at a time
on four cores, timed with `/usr/bin/time`. The first set ran the bench of commit 3fdbe8d with 18
lock cycles; "1 - e1/e0" gives transistors / model.

| run | corner | locked (settle cycles) | DJ | spur | power | step error | 1 - e1/e0 | CPU | wall |
|---|---|---|---|---|---|---|---|---|---|
| 50%, 20 ps edges | tt | yes (2) | 3.26 ps | -38.5 dBc | 1.693 mW | 3.43% | 0.757 / 0.712 | 939 s | 8.5 min |
| 50%, 20 ps edges | ss | yes (3) | 5.46 ps | -34.1 dBc | 1.425 mW | 6.50% | 0.514 / 0.468 | 943 s | 8.5 min |
| 50%, 20 ps edges | ff | yes (2) | 1.87 ps | -43.1 dBc | 2.094 mW | 5.14% | 0.763 / 0.694 | 984 s | 8.8 min |
| 45%, 30 ps edges | ss | yes (3) | 5.46 ps | -34.1 dBc | 1.425 mW | 6.48% | difference 0.046 | 907 s | 8.2 min |
| 55%, 30 ps edges | ss | yes (3) | 5.46 ps | -34.1 dBc | 1.425 mW | 6.50% | 0.514 / 0.468 | 950 s | 8.7 min |
| 45%, 30 ps edges | ff | yes (2) | 1.88 ps | -43.1 dBc | 2.094 mW | 5.19% | 0.756 / 0.694 | 992 s | 8.8 min |
| 55%, 30 ps edges | ff | yes (2) | 1.88 ps | -43.1 dBc | 2.094 mW | 5.20% | 0.755 / 0.694 | 953 s | 8.4 min |
| N = 12, 250 MHz | ff | yes (3) | 2.47 ps | -44.4 dBc | 2.009 mW | 4.63% | 1.425 / 1.386 | 935 s | 8.3 min |
| N = 16, 281.25 MHz | ff | yes (1) | 3.29 ps | -37.4 dBc | 2.136 mW | 8.06% | 0.740 / 0.724 | 877 s | 7.8 min |
| 50%, 20 ps edges, 30 lock cycles | ss | yes (3) | 4.21 ps | -34.5 dBc | 1.425 mW | 6.50% | 0.514 / 0.468 | 1117 s | 11.2 min |

Every run went through to its end, the slow-edge runs included, which had stopped at 36.8 ns
(ss) and 32.3 ns (ff) before; each lock run is 18 or more reference cycles (76 ns or more). At
N = 12 the divider counted 12 periods in every cycle after the start.

At ss the pull-in from the early start took 13 cycles (detector error -6.1 ps in cycle 9 and
-2.7 ps from cycle 13 on), so with 18 lock cycles its end fell into the measured cycles 9 to 16,
and the jitter read 5.46 ps; in the run with 30 lock cycles the same corner read 4.21 ps over
cycles 21 to 28, where the error still crept by 0.04 ps a cycle. The bench now runs 22 lock
cycles. With it (commit 386e18b, same machine and way of running):

| run | corner | locked (settle cycles) | DJ | spur | power | step error | 1 - e1/e0 | CPU | wall |
|---|---|---|---|---|---|---|---|---|---|
| 50%, 20 ps edges | tt | yes (2) | 2.68 ps | -38.5 dBc | 1.693 mW | 3.43% | 0.757 / 0.712 | 1012 s | 9.2 min |
| 50%, 20 ps edges | ss | yes (3) | 4.28 ps | -34.3 dBc | 1.425 mW | 6.50% | 0.514 / 0.468 | 947 s | 8.5 min |
| 50%, 20 ps edges | ff | yes (2) | 1.74 ps | -42.6 dBc | 2.094 mW | 5.14% | 0.763 / 0.694 | 1016 s | 9.1 min |
| 45%, 30 ps edges | ss | yes (3) | 4.28 ps | -34.3 dBc | 1.425 mW | 6.48% | 0.515 / 0.468 | 990 s | 9.0 min |
| 55%, 30 ps edges | ss | yes (3) | 4.28 ps | -34.3 dBc | 1.425 mW | 6.50% | 0.514 / 0.468 | 1009 s | 9.3 min |
| N = 12, 250 MHz | ff | yes (3) | 1.86 ps | -44.8 dBc | 2.009 mW | 4.63% | 1.425 / 1.386 | 1061 s | 9.3 min |
| N = 16, 281.25 MHz | ff | yes (1) | 3.27 ps | -37.6 dBc | 2.136 mW | 8.06% | 0.740 / 0.724 | 994 s | 8.8 min |
