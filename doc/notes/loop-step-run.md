# Loop bench: the step run and the time-step limit

The reference step for the model's agreement was first appended to the lock run: 20 cycles from
the 60 ps early start, then the 20 ps step and 8 more cycles, with the 2 ps time-step limit. On
this machine that run cost 57 s of CPU a reference cycle (`loop` bench at tt through `signoff sim`,
schematic, on the circuits of commit 74dff25), so one corner took over 27 minutes,
against 15 minutes for any single run.

Two changes bring it inside. The step now runs in its own transistor run beside the lock run: the
same preset code and `vctrl`, started at zero phase error, 5 cycles to settle, the step, and 8
cycles after it. The bench measures the model's parameters while the lock run goes on, so the
step run and the lock run share the bench's two cores. The time-step limit went from 2 to 4 ps.
Against the 2 ps run, the 20-cycle lock run at tt with 4 ps gave 2.543 ps of deterministic jitter
against 2.504 ps, a spur of -39.25 dBc against -39.48 dBc, `tphi_ps` -6.18 against -6.62 ps and a
settled detector error of -1.59 against -0.54 ps, at 26 s of CPU a cycle (both `loop` bench at tt,
schematic). The lock point thus moves by about 1 ps with the coarser step. The bench took
10.4 minutes and 18.5 CPU-minutes at tt on a lightly loaded machine.

The tighter lock rule of the design review (vctrl drift over the 8 measured cycles worth under
0.5 ps of detuning a cycle) needs the 20 cycles: a 16-cycle run at tt still drifted 0.74 mV over
its last 8 cycles (1.31 ps a cycle) and read as not locked.

The step run cannot settle for fewer cycles. At ff its detector error read -1.24, -0.79, -0.50,
-0.53 and -0.55 ps in its first five cycles (`loop` bench at ff through `signoff sim`, schematic,
commit eb9665a), but at ss, with the step after 3 cycles, it read -2.23, 2.93 and 6.07 ps and went
on to about 9 ps, since the transistor lock point at ss lies some 10 ps from the zero error of the
start; the error before the step was then taken mid-way and `step_error_pct` read 21.3% (`loop`
bench at ss through `signoff sim`, schematic, commit 08c6778 with the step after 3 cycles) against
5.2% with 5 cycles (the same bench at ss, commit 7b9d2ec).

## The step back inside the lock run

The two runs side by side cost 34 reference cycles a corner (20.5 for the lock run and 13.5 for
the step run), and the loop bench was about 40% of the CPU of the whole sign-off, which is over its
budget. The step is now applied inside the lock run again, at the 4 ps limit: 20 cycles from the
60 ps early start, then the reference edges 20 ps later from cycle 20 and 8 cycles after it, 28.5
cycles in all. The error before the step is the mean of cycles 18 and 19, after the loop has held
lock for the judged cycles, so the slow settling at ss (the lock point some 10 ps from zero error)
no longer enters the step. Jitter, spur and power are taken over the 8 whole cycles that end at
the start of cycle 19, since the ref_edge of the last cycle before the step comes after the first
moved injection. The model's parameters are measured while the run goes on.

At ff (`loop` bench through `signoff sim`, schematic, working tree after commit bb56768 with the
whole-loop decks at `cshunt=1e-18`) the run locked in 2 cycles, with 1.58 ps of deterministic
jitter, a spur of -51.9 dBc and a step error of 11.4%, at 32.8 CPU-seconds a cycle; the bench took
18 minutes on a machine shared with two other runs.
At tt (the same bench and tree) it locked in 2 cycles with 2.86 ps of deterministic jitter
(2.83 ps with the separate runs in the clean-clone sign-off of commit 8ef1295), a spur of
-39.0 dBc (-38.5), 1.69 mW and a step error of 6.4% (3.9%), at 27.8 CPU-seconds a cycle; the bench
took 15 minutes.
At ss it locked in 4 cycles with 3.07 ps of deterministic jitter (2.80 ps with the separate runs
in the same clean-clone sign-off, whose window ended a cycle later in the slow settling), a spur
of -40.7 dBc (-40.5) and a step error of 2.0% (8.6%), at 31.3 CPU-seconds a cycle in 16 minutes.
