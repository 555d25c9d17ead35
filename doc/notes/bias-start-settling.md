# bias: the tuning current settled after the start-up wait

The start-up sequence waits 16 reference cycles (64 ns at 250 MHz) after `bias_en` before the band
search counts, and a count must read its band within 0.13%. With the first-cut cells the tuning
current (code 16, `vctrl` 0.325 V, the deck of `tyrinjectclock.blocks.bias_start` run for 300 ns)
came within 0.1% of its final value 74.6 ns after `bias_en` at tt and 94.8 ns at ss. It was still
0.25% (tt) and 0.69% (ss) low at 64 ns.

Cause: the V-to-I's mid-window reference, two DAC units into 64 kohm with 0.2 pF, settles with a
12.8 ns time constant, and it only starts once `nbias` is up.

Fix: eight DAC units into 16 kohm with the same capacitor (3.2 ns, a quarter of the noise power
below its corner). With the low-noise bias cell the current is within 0.1% after 38.0 ns at tt,
50.8 ns at ss and 26.9 ns at ff.

`blocks.bias_start` first read its final value as the mean over 36 to 40 ns, before the current
had settled, so its 2% figure was early. It gave 27.4 ns (tt) and 28.7 ns (ss) for the first-cut
cells, whose current in fact came within 2% after 36.7 ns and 45.4 ns.
