# control: the end check at code 0 read a slow bottom as a dead oscillator

The end-code check applied the dead-oscillator floor (half the target) to its count as well as
the search did. With a tuning chain whose fine range is four times wider, with no fine current at
the window bottom and a smaller band DAC offset, code 0 at mid-window can still be above the
target at ff, 0.735 V, 125 C (N = 12, 250 MHz, target 3.0 GHz). The search then ends at code 0,
and the count with `hold_low` runs the oscillator on about 2 LSB of current, 1.0 to 1.4 GHz. That
is a count of about 48 to 67 against a target of 144, below the floor of 72, so band fail was set,
injection stayed off and lock never asserted, although the target lay inside code 0's range.

Cause: the floor only tells a dead oscillator from a live one at mid-window, where a live
oscillator at code 16 counts above half the target at every corner. At code 0 clamped low, a
live oscillator can count far below it.

Fix: the floor applies to search counts only. The end check at code 0 passes on any nonzero count
at or below the target, and at code 31 on any count at or above it.

The `logic` bench case `end_code_zero_slow_bottom` (model with the logic in Icarus, through
`signoff sim` at tt) builds such a chain from the typical model parameters: fine range times four,
band offset 2 LSB, half the pump current, scaled so that code 0 counts 154 at mid-window and 49 at
the window bottom. Its end-code window held 64. With the old rule it ended in band fail. With the
new one it locked at code 0 after 2.338 us with band fail low.

The count is read 4 cycles after `hold_low` is released, and it reads zero, so band fail, if
`div4` then still runs below about 1.5 times the reference. In the case the oscillator had sped up
to 7.3 and 8.7 cycles a reference cycle in the first two tracking cycles, a `div4` of 1.8 and 2.2
times the reference. The ff figures above are from the
planned chain's analysis and were not simulated on transistors.
