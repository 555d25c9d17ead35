# Logic bench: div4 edges placed on the reference edges

The first full run of the logic bench at tt (`signoff sim` with the `logic` bench, model on its
provisional typical parameters) failed the case `jittered_window_edges`: all twelve lock windows
read exactly 128 although every `div4` edge was jittered by up to 3 ps. The case had placed `div4`
by a fixed delay of one reference period from the model's oscillator phase. The model counts a
cycle from half a period before its reference edge, so in lock the divided edges fell half a
period away from the logic's `ref_clk` edges and no window edge met a `div4` edge.

The harness now aligns `div4` onto the reference edges once, in the injection settle step, where no
count window is open. The case checks that every rising `div4` edge in lock lies within 6 ps of a
reference edge, and in the next run the lock windows read 127, 128 and 129 and lock held. The same
case fails with the one-count tolerance removed from the logic. That was the logic's planted fault
until a loss of lock returned to tracking at the band in use; the fault that replaced it sends a
loss of lock back to the search.
