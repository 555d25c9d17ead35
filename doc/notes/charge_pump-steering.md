# charge_pump: steered sources instead of switched stacks

The first pump switched weak-inversion source stacks of up to 288 fins at both ends, so between
pulses the stacks floated on their own charge. That cured a tail of charge (see
charge_pump-source-tail.md), but the floating nodes made every pump edge hard for the solver, and at
ss the net charge at zero phase error was +1.17 fC (about 29 ps), cause not found.

The pump is now the usual current-steering design. Each source (4 and 12 units of the 10 uA bias)
flows all the time and a differential pair steers it either into `vctrl` or into a dummy node. A
two-stage unity buffer (slvt pmos pair, 10 uA tail) holds the dummy node at `vctrl`, with 1 pF on it,
so a source sees no step in its drain voltage when it is steered. `inj_en` and the holds connect or
cut the source gates, and the clamps are 8-fin transmission gates to `vlow` and `vhigh`.

At tt (scratch deck, 100 ps pulses, injection on) UP gives 16.5, 16.2 and 15.2 fC and DN 15.1, 16.5
and 16.8 fC at `vctrl` = 0.20, 0.325 and 0.45 V, so the currents match within 2% mid-window but
differ by about 9% at the window ends. The dummy node follows `vctrl` within 13 mV at the bottom of
the window. The `pump` bench (`signoff sim signoff/tyrinjectclock.toml pump --corner tt`) gives the same
picture at DC: UP and DN differ by 0.19% at mid-window and by up to 8.5% (40 uA) and 9.3% (160 uA)
over 0.20 to 0.45 V, with 4.1 nA of leakage and 210 ns and 261 ns to clamp the loop filter to
`vlow` and `vhigh`. The mismatch at the window ends is not fixed yet (design review C1).
