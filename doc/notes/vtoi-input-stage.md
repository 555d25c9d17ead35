# V-to-I input stage

A source-degenerated NMOS transconductor was the first plan for `vtoi`. It cannot work at the bottom of the window. An `nmos_slvt` device with 4 fins already needs 0.17 to 0.20 V of gate-source voltage for 2 uA (ss to ff), so with the gate at 0.20 V its source sits within a few tens of millivolts of vss and leaves no room for a tail current source or a degeneration drop. Its zero point would also follow the threshold voltage over corners instead of `vlow`.

`vtoi` therefore uses a degenerated `pmos_slvt` pair. One gate takes `vctrl` and the other a mid-window voltage made by two DAC unit copies across a resistor from vdd, so the zero point scales with vdd like `vlow` and `vhigh`. The tail is four DAC units mirrored through a PMOS mirror, and the reference side folds into an NMOS mirror that sinks from `itune`. The top of the window is now the tight end: the tail node sits near `vhigh` plus the pair's source-gate voltage, so the pair has 24 fins (weak inversion) and the tail mirror 12 fins. The pair's weak-inversion rounding leaves 0.4 to 1.1 uA at `vlow` (ff to ss), which adds to the DAC offset, and makes the gain fall with temperature (about 34 uA/V at ff, 27 at tt, 22 at ss).
