# Sign-off time of the oscillator bench

The sign-off run in CI stopped on the oscillator bench at ss and -40 C, which had not finished after
30 minutes (sign-off run in CI of commit f7aa830). signoff runs a bench once for each temperature in
a row's list and once more at the corner's own temperature, so the oscillator bench ran nine times,
and at ss the 20 mismatch seeds ran in all three of those runs. On this machine one such run
(`signoff sim` of the oscillator bench at commit f7aa830) at ss and -40 C took 12.8 minutes of CPU,
5.3 of them for the 96-point sweep and about 7 for the seeds.

The slope-enhancement runs, the start from both ramps high and the mismatch seeds now run only at
the corner's own temperature, since the rows that use them have no temperature list. Each code's run
lasts six periods of the band below it instead of a fixed 3.5 ns. Against the old sweep at ss and
-40 C (`signoff sim` runs of the oscillator bench before and after that change) this moved no band
edge by more than 0.011%, and the run took 3.9 minutes instead of 5.3. A 4 ps time-step limit would
have saved another third, but it moved band edges near the top of the range by up to 0.16% and the
least overlap at ss and -40 C from 1.26 to 1.16 steps (sign-off run of commit 4e36ffe), so the sweep
keeps its 2 ps limit. The mismatch seeds use the 4 ps limit: they compare the bands at the DAC's
carries, whose nine points (2.1 to 4.2 GHz at ss and -40 C) it moved by at most 0.031%, and the
least overlap under mismatch at ss and 125 C stayed at 0.74 steps. The full run at ss and 125 C,
seeds included, took 6.0 minutes (`signoff sim`, the bench of commit 4e36ffe). The figures in this
note are from the schematic.

The sign-off of commit bfc34da took 183 CPU-minutes, over the 150 that the whole of CI may take.
Three changes cut the oscillator bench. Each code's run now lasts four periods of the band below
it instead of six, and takes 50 steps a cycle at that band's top plus 15% (at most 4 ps), which is
the rule for a frequency measurement; code 0 and the top code keep 2 ps. Against the sign-off of
bfc34da at ss this gave fmax 5.223 GHz at -40 C (5.22 before), least overlap 1.258 steps at -40 C
(1.29) and 1.252 at 125 C, and 1.010 steps under mismatch (1.01) (`signoff sim` of the oscillator
bench at ss, schematic). At ss and ff a row's temperature list holds the corner's own temperature,
and signoff runs the bench there twice; the second run, in the folder named for the list, used to
repeat the slope-enhancement runs, the start and, at ss, the 20 mismatch seeds, about 10 of the
27 CPU-minutes that the bench took at ss. That run now leaves them out. The tuning runs of the
block measurements take the same 50 steps a cycle at 1.6 times the first-cut band top.

The clean-clone sign-off of commit 8ef1295 took 191 CPU-minutes. Two changes followed: the loop
bench applies its reference step inside the lock run, 28.5 whole-loop cycles a corner instead of
34 (`doc/notes/loop-step-run.md`), and the random-jitter estimate reads the impulse sensitivity
from the kicked run alone (`doc/notes/isf-single-run.md`). The clean-clone `.ci/run` of commit
0404c39 then took 33 minutes and 158 CPU-minutes, while three other simulations shared the
machine for most of its first 28 minutes, so both figures read high. Each corner's loop bench took
23 minutes, over the 15 minutes that a single run may take on this machine.
The clean-clone `.ci/run` of commit 56ca0b3, alone on the machine, took 25 minutes and 136
CPU-minutes with the same figures; its loop bench took 16.7 minutes a corner.

The clean-clone `.ci/run` of commit 05c1cb5, with an empty HOME, took 28.2 minutes and
162.5 CPU-minutes, over the 150 that the whole of CI may take here; its loop bench took 1583, 1488
and 1580 CPU-seconds at tt, ss and ff and about 17.2 minutes a corner, over the 15 minutes of a
single run. The same sign-off on a clean clone of that commit, run again with each bench's
command timed (user and system time of the bench and its ngspice runs), took 26.0 minutes and
146 CPU-minutes of user time, so the same work reads 10% apart from run to run on this machine.
Its parts, in CPU-minutes:

| part | CPU-minutes |
|---|---|
| loop bench, three corners (two whole-loop runs of 623 and 580 CPU-seconds at tt) | 69.5 |
| oscillator bench, three corners and the temperature ends | 14.8 |
| pump fault (the model bench again at three corners) | 14.4 |
| model bench, three corners | 14.0 |
| clock-group fault (the flow again, 455 CPU-seconds in detailed routing) | 13.2 |
| flow bench | 8.3 |
| divider-at-top bench, three corners and the temperature ends | 5.4 |
| duty, logic and the two other faults | 5.1 |
| the decks and signoff's own work | about 3.5 |

The routed logic of commit 6cc93f9 (split div4 counters) costs more in the flow than that of commit
cb67d12: `python3 benches/flow.py` alone took 496 CPU-seconds against 412, so the change added
about 3 CPU-minutes over the flow's two runs. The flow on one thread (`FLOW_CORES=1`) took 485
CPU-seconds and 512 seconds of wall time instead of 355, and a place density of 0.45 instead of
0.60 took 467 (slacks within 3 ps of the committed flow), so the flow keeps its settings. The loop
bench, nearly half of CI, is unchanged since commit 56ca0b3, and its two whole-loop runs are what
keeps a corner near or over the 15 minutes of a single run.

The clean-clone `.ci/run` of commit 3d262eb (the datasheet, the main job and the model parameter
files of the sign-off of commit 05c1cb5), with an empty HOME, took 27.2 minutes and 151.7
CPU-minutes of user time, again just over the 150 that CI may take here. Nothing that this
commit added runs in CI beyond short tests; the overrun is the loop bench's two whole-loop runs,
whose rework (lock and step runs preset either side of the model's settled point) is where the
cut must come from. The budget stays unmet until then.

`signoff run signoff/tyrinjectclock.toml --release` on a clean clone of commit 1a0b6f2, the same
work, took 22.7 minutes and 133.7 CPU-minutes of user time. Its verdict was SIGNOFF FAIL: spec 34
of 36, with `drift_lock` (0 at tt) and `first_cycle_correction_diff` (0.1018 at ff) open, which a
release does not allow since neither carries the records of a row out of reach; faults 4 of 4.
Three runs of the same sign-off thus took 133.7, 146 and 151.7 CPU-minutes on this machine.
The clean-clone `.ci/run` of commit 4f2c67f, with an empty HOME, took 23.0 minutes and
127.2 CPU-minutes of user time (SIGNOFF OPEN, spec 34 of 36, faults 4 of 4), under the budget,
so four runs of the same work spread from 127 to 152 CPU-minutes; the loop bench's cut is still
wanted for a margin that holds on every run.

The clean-clone `.ci/run` of commit 6dfbde9 (the model's injection characteristic on the loop's
loads, the loop bench's runs either side of the settled point and the model's detector offset),
with an empty HOME, took 27.9 minutes and 141.9 CPU-minutes of user time (SIGNOFF OPEN, spec 35
of 38, faults 4 of 4). The injection sweep on the larger deck and the charge balance add about a
minute of CPU to each model measurement, which the model bench, the pump fault and the loop bench
each make at every corner. The loop bench took 1335, 1294 and 1330 CPU-seconds and 890, 857 and
891 seconds at tt, ss and ff, within the 15 minutes of a single run by 9 seconds at ff on a loaded
machine, where the same bench alone through `signoff sim` took 565 to 585 seconds; its serial
part ahead of the two whole-loop runs (the band search's preset runs, then the block measurements
beside the two pre-runs) is where time can still be taken out.
