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
