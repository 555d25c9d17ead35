# Closed loop on behavioural blocks

The whole loop was run in ngspice at tt with every block behavioural (`benches/behavioural.sp`), composed by `benches/loop_compose.py`, with N = 16, a 250 MHz reference, band code 6 and injection on. The preset `vctrl` of 0.2565 V gives 4.000 GHz open loop (measured with `vctrl` held by a source). The reference starts 60 ps early at the phase detector: a short run gave the first divided edge at 1386.4 ps and the reference-to-`ref_edge` delay as 45.4 ps, so the first reference edge was placed at 1281.0 ps. Runs were 48 to 60 reference cycles with trap integration and a 1 ps maximum step.

## Results

| run | charge-pump current, injection on | outcome | CPU per reference cycle |
|---|---|---|---|
| all behavioural | 160 uA on `vctrl` | locked by cycle 2 (count 16, error within 30 ps), error +60.8, +33.2, +3.0, −16.5, −12.8, −9.0 ps, then 1 ps from cycle 17, `vctrl` 0.2573 V | 1.56 s |
| all behavioural | 40 uA | count 16 throughout, but the error stalls near 25 ps with the pulse 26 ps before the ramp start, and creeps to 9 ps by cycle 58 | 1.64 s |
| all behavioural | 40 uA on `vctrl` plus 120 uA on C1 only | error 0 ps from cycle 17, pulse within 1 ps of the ramp start, `vctrl` 0.2592 V | 1.82 s |

The planned swap of one block at a time was not carried out. After the behavioural loop locked, the
whole loop was run on transistors directly, and the failures it met are in loop-simulation-time.md,
loop-lock-point.md, pfd-own-flops.md and charge_pump-steering.md.

## Failures and fixes

- The behavioural bias sank 10 uA from `icp` with nothing to supply it, so `icp` ran to −80 V. The behavioural charge pump now loads `icp` with 35 kOhm to `vdd`, like the diode of the real pump.
- The pulse generator's first delay line was terminated by a resistor and by the second line, so it reflected and the time step collapsed after the first reference edge. The resistor was removed.
- The digital divider stalled the analog time step at random times (72.4 ns in one run), with nothing moving but a ramp. It was replaced by analog master-slave stages, with a 40 ps output delay so that the retimer samples on the next oscillator edge and not inside its own window.
- A transmission line fed by a tanh tail keeps setting breakpoints on it, and the time step fell to 1e-22 s (stuck at 13.38 ns). `hi()` and `lo()` are now clipped ramps 50 mV wide, and every line input is thresholded. This also made the runs about 40% faster.
- The behavioural oscillator period snaps to the time grid (exactly 250.0 ps at 1 ps maximum step, 249.5 ps at 0.25 ps), so its frequency moves in steps of about 8 ps of phase per reference cycle, or about 4 mV of `vctrl`. The 40 uA stall and the different lock voltages above come partly from this dead zone. It is not fixed yet. The delay lines in the oscillator stand-in should give way to a delay that interpolates the crossing time.
