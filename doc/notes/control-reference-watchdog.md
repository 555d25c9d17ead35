# control: a stopped reference left lock high

Every flip-flop of the sequencer ran on `ref_clk`. With `ref_clk` held low for 2 us in lock (tt,
N = 16, code 11, model around the logic in Icarus) and `div4` running, `lock` and `inj_en` stayed
high and the state stayed locked for the whole stop, while the window counter saturated at 1023.
The oscillator ran free and nothing told the SoC.

Cause: no flip-flop that could see the stop had a clock during it, and the only one with a clock,
the `div4` counter, fed nothing but the count read-back.

Fix: a watchdog in the `div4` domain counts `div4` cycles since the last change of a flag that
the reference domain changes at every edge. On the 64th it sets `starved`, which gates `lock` at
once. When the reference returns, the sequencer sees `starved` through two stages, goes to bias
with injection off, sets the sticky reference lost bit (and loss of lock if it was locked), and
holds there until its answer has cleared `starved`. Then it tracks at the band that had tracked
before the stop, or searches again if none had. Registers and sequence: Control logic, section
Reference watchdog.

The `logic` bench cases `reference_stops_in_lock_n16` and `_n12` (model around the logic in
Icarus, `signoff sim` at tt, branch `logic`) now see lock fall 67 `div4` cycles after the last
reference edge (17.2 and 23.1 reference cycles), and relock at the same band 225 and 147 cycles
after the reference returns. `reference_stops_in_search` stops it in the third probe; the search
starts again from code 16 and the part locks.

The band kept across a lost reference was later dropped, because the reference may return at the
other end of its range (note control: a lost reference kept the band), and the watchdog's counter
became a counter of 2-bit segments (note logic layout: the div4 counter at the slow corner).
