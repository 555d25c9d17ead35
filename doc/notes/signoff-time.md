# Sign-off time of the oscillator bench

The sign-off run in CI stopped on the oscillator bench at ss and -40 C, which had not finished
after 30 minutes. signoff runs a bench once for each temperature in a row's list and once more at
the corner's own temperature, so the oscillator bench ran nine times, and at ss the 20 mismatch
seeds ran in all three of those runs. On this machine one such run at ss and -40 C took 12.8
minutes of CPU, 5.3 of them for the 96-point sweep and about 7 for the seeds.

The slope-enhancement runs, the start from both ramps high and the mismatch seeds now run only at
the corner's own temperature, since the rows that use them have no temperature list. Each code's
run lasts six periods of the band below it instead of a fixed 3.5 ns, and the sweep and the seeds
use a 4 ps time-step limit. Against the old sweep at ss and -40 C the shorter runs moved no band
edge by more than 0.011%, and the 4 ps limit moved the three points of code 20 by at most 0.03%.
The full run at ss and 125 C, seeds included, now takes 6.0 minutes and still gives 0.74 steps of
least overlap under mismatch.
