# Loop bench: the settled point from two runs either side of it

The lock run and the step run used to start at the model's settled filter, and the lock run's 22
cycles are 0.4 to 1.1 time constants of the tracking loop with injection on, so a transistor loop
that settled far from the model read settled (design review V1, M4). The two runs are now preset
either side of the model's settled state, the lock run below and the step run above, and the drift
of C1's node over each run's settled cycles is a straight line through zero at the transistors'
own settled point. Its slope over the distance between the runs is the tracking loop's pole.

Three things had to be right for this to work.

An offset of the filter does not move the lock point by the detuning over the slope of D. The
pump's current through R lifts the cycle's mean `vctrl` by about 0.34 mV for each picosecond of
detector error at tt, so the proportional path takes up most of an offset, and 0.41 mV moved the
model's t_phi by 0.7 ps instead of 2 ps. The bench therefore scales the offset from the model's
answer to a 1 mV offset after 8 cycles, which gives 1.22 to 1.28 mV for 2 ps.

A run preset off the settled point starts off its side. The step run first started at the model's
settled phase with only the filter moved, and its error fell from -3.4 to -2.0 ps over the cycles
from which its drift is read. It now starts from the model's state 8 cycles after the filter was
moved, both capacitors as the model has them, with the reference at that state's detector error.
The oscillator also runs at the preset `vctrl` until the first divided edge, about 4 ns, where the
pre-run that places the reference ran at the free-running `vctrl`; at ff a 1.4 mV higher preset
brought the first divided edge about 4 ps early and started the step run at -4.39 ps instead of
-1.85 ps, with ringing through the cycles of its drift and 0.142 of first-cycle correction
difference. The bench now moves the first divided edge by the frequency at the mean `vctrl` of
that time, C2 sharing its charge with C1 through R. The start error at ff is then -3.48 ps, and
the errors over cycles 2 to 5 lie within 0.1 ps.

The model's step responses must come from the same conditions. The model runs its step run from
the same side of its own settled point, moved by its band offset to the transistors' settled
`vctrl`, and each response is taken against the straight line of its run's errors over the cycles
before its step.

The band search's rule moved the ff run from code 6 at 0.2224 V, 14 mV above the window bottom, to
code 5 at 0.3256 V (design review M8), where the model's fine gain is 3.55 GHz/V instead of
1.66 GHz/V and the tracking loop's share of the first-cycle correction 0.80 instead of 0.32, so the
correction exceeds 1 there.

| figure | tt | ss | ff |
|---|---|---|---|
| filter offset either side | 1.238 mV | 1.219 mV | 1.278 mV |
| settled point (C1's node) | 0.30803 V | 0.28634 V | 0.32559 V |
| pole, transistors (model) | 0.9768 (0.9797) | 0.9877 (0.9873) | 0.9656 (0.9686) |
| settled t_phi, transistors (model) | -8.72 ps (-7.01 ps) | -12.75 ps (-9.86 ps) | -6.72 ps (-5.29 ps) |
| settled detector error, transistors (model) | 1.55 ps (0.03 ps) | 2.80 ps (-0.01 ps) | 1.28 ps (0.07 ps) |
| injection slope ratio | 1.009 | 1.017 | 0.936 |
| first-cycle correction, transistors (model) | 0.7348 (0.7229) | 0.5469 (0.5471) | 1.2211 (1.2245) |
| step agreement | 4.61% | 11.61% | 4.45% |
| DJ, lock run and settled point | 1.649 and 1.930 ps | 2.625 and 2.189 ps | 1.178 and 1.416 ps |

`loop` bench through `signoff sim`, schematic, commit 9d678a4 (the ff figure of the early start
from a run of the working tree before the first-edge correction). At ss both runs lie above the
settled point, which is found 0.8 mV below the lock run. The settled points' t_phi lie 1.4 to 2.9 ps
before the model's, all of it the settled detector error, which the model's pump did not carry.

## The detector offset in the model

The model's static error was the pump's DC current mismatch times the reset pulse, 0.04 ps at tt.
A scratch deck of both edge latches, the phase detector and the pump with injection on, fed by
the bias cell, with `vctrl` held at the settled point and the divided edge swept from -4 to 4 ps,
put no net charge on `vctrl` over a reference period only at +1.51 ps at tt and +1.16 ps at ff,
within 0.13 and 0.18 ps of the loop's settled error. At zero skew the DN output is 0.82 ps wider
than UP at the switch gates at tt, since the DN latch of the detector sets 1.18 ps ahead of the UP
latch, and the UP current turns on 3.36 ps after its gate and off 2.08 ps before it (DN 2.91 and
1.50 ps); switching charge and the DC mismatch are each under 0.03 fC of the 0.27 fC. The same
deck also puts 16 to 25% more charge per picosecond of error on `vctrl` near lock than the DC
currents give.

The model bench now runs that deck at the lock point's `vctrl` for divided edges 0, 1 and 2 ps
late and takes the zero-charge error beyond the DC formula's as `detector_offset_s`, and the
model's pump sees every divided edge that much earlier. With it the lock points agree within 0.26,
0.46 and 0.29 ps at tt, ss and ff, the poles within 0.0022, and the first-cycle correction within
0.0091, 0.0084 and 0.0554 (`loop` bench through `signoff sim`, commit dea0297). The three runs
cost about 14 CPU-seconds a corner. With the pump fault's halved UP sources the zero lies at
+38 ps, so the deck widens its skews to 32 ps beyond its ends before it gives up.
