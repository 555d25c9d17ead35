# control: a lost reference kept the band

## What was seen

The review of the routed logic (design review F2) held the reference low for 500 cycles in lock
at 281.25 MHz and returned it at 250 MHz, with the logic of commit cb67d12 around the model in
Icarus. The sequencer came back to tracking at the band it had kept, 14, tracked there for its
300-cycle limit, timed out, searched and locked at band 11 3.196 us after the reference came
back, with the tracking timeout bit set. From 250 to 281.25 MHz the relock took 2.916 us.

## Cause

After a lost reference the sequencer kept a band that had tracked, on the rule that a phase
disturbance leaves the band right. A stopped reference is not a phase disturbance: it may come
back anywhere in its range, and 250 and 281.25 MHz lie about three bands apart, beyond the fine
range of the kept band.

## Fix

A lost reference clears the band. Once the watchdog has let go, the sequencer waits the 16 bias
cycles and runs the search from code 16, or tracks at the override code, so the relock is a start
and has its 3 us. The logic bench now stops the reference in lock at both ratios and returns it
at the same frequency and at the other end of the range both ways, and the row
`relock_after_reference_return` holds the time from the first returning edge to lock.

In the logic bench run through `signoff sim` at tt on commit 6cc93f9 (model around the logic in
Icarus), the six cases relock 1.70 to 1.90 us after the return, with no tracking timeout.
