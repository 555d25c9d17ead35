# control: a phase_ok miss or a loss of lock ran the whole band search again

A single `phase_ok` miss 60 cycles into qualification restarted the sequence from the bias step
with a new search, and lock came 3.766 us after reset release, over the 3 us row. A burst of
four misses in lock kept `lock` low for 1.89 us and swept the band 11, 16, 8, 12, 10, 11, with the
output at 4.835, 3.499, 4.218, 3.870 and 4.047 GHz under live lanes (tt, N = 16, model around the
logic in Icarus, cases added to a scratch copy of the bench).

Cause: the sequencer treated every failed qualification and every loss of lock as a failed
search, though a phase disturbance leaves the band right.

Fix: both return at once to tracking at the band in use with injection off. Only a tracking
timeout, a count more than 32 away from 8N (outside the fine range of every band in the model
parameter files), or a CTRL or BAND write that restarts the sequence runs the search.

In the `logic` bench (branch `logic`, `signoff sim` at tt) the miss in qualification now gives
lock 2.258 us after reset release, and the burst's outage is 116 cycles (0.464 us) at band 11
with the output between 3.997 and 4.003 GHz.
