# pulse bench: no operating point at ss and -40 C

At ss, 0.665 V and -40 C the pulse deck stopped before its transient. Dynamic gmin stepping, true
gmin stepping and source stepping all failed, every node of the deck read nan, and the run printed
no figure (`make crossings`, `signoff sim` of the `pulse` bench, schematic). Started from zero with
`uic` outside signoff, the same deck ran to its end, so pulse_gen, edge_latch, pulse_latch and
replica_load were not at fault but were not shown at this crossing either.

## Cause

The deck holds four stored states that no input sets at time zero. Both edge latches see their set
input low and their clear window closed, so either state holds in DC, and the two toggle flops hold
either state as well. The solver chose the state. At ss and 125 C it found both edge latches
cleared and both flops with qn high, after gmin stepping failed and source stepping succeeded. At
ff and -40 C it found both edge latches set and the two flops in opposite states. At ss and -40 C
it found none. With the flops taken out it still found none, and with the two pulse_gen copies or
the three latches taken out as well it converged. These runs were made by ngspice on the deck that
signoff wrote, on the schematic.

## Fix

The deck presets the start with `.ic`, as the pfd deck does: both edge latches cleared (`qb` at
vdd) and both flops with qn high. The operating point at ss and -40 C then converges with dynamic
gmin stepping. No cell was changed.

At ss and -40 C the bench now gives these figures (`pulse` bench through `signoff sim`,
schematic). The zero start had given a pulse width of 15.6 ps, an off-cycle peak of 0.01 mV, a
replica pulse of 15.9 ps, a replica set-to-q delay of 8.7 ps and a latch swing of 100%.

| figure | ss, -40 C |
|---|---|
| pulse_width_ps | 15.63 |
| pulse_peak_pct | 102.4 |
| pulse_latency_ps | 33.7 |
| pulse_cut_ps | 0.1131 |
| pulse_off_mv | 0.01146 |
| replica_pulse_width_ps | 15.88 |
| replica_set_ps | 8.666 |
| latch_set_edge_ps | 35.38 |
| latch_clear_ps | 34.45 |
| latch_swing_pct | 99.99 |

At the other three crossings the figures moved by 0.03 ps at most against the run without the
presets (`make crossings` before and after the change).

At the three corners the deck with and without the presets gives these figures (`pulse` bench
through `signoff sim`, and the same deck without the `.ic` line by ngspice, schematic).

| figure | tt, now | tt, before | ss, now | ss, before | ff, now | ff, before |
|---|---|---|---|---|---|---|
| pulse_width_ps | 11.81 | 11.81 | 18.95 | 18.95 | 6.374 | 6.373 |
| pulse_peak_pct | 100.6 | 100.6 | 100.8 | 100.8 | 93.43 | 93.43 |
| pulse_latency_ps | 28.97 | 28.97 | 39.52 | 39.52 | 22.35 | 22.35 |
| pulse_cut_ps | 0.129 | 0.1292 | 0.1202 | 0.1202 | 0.1771 | 0.1776 |
| pulse_off_mv | 0.03194 | 0.03194 | 0.2556 | 0.2556 | 0.03166 | 0.03166 |
| replica_pulse_width_ps | 12.04 | 12.04 | 19.22 | 19.22 | 6.589 | 6.581 |
| replica_set_ps | 7.315 | 7.315 | 10.09 | 10.09 | 5.507 | 5.507 |
| latch_set_edge_ps | 29.87 | 29.89 | 41.46 | 41.46 | 22.56 | 22.59 |
| latch_clear_ps | 28.46 | 28.48 | 42.85 | 42.85 | 19.89 | 19.91 |
| latch_swing_pct | 99.99 | 99.99 | 99.89 | 99.89 | 100 | 100 |
| CPU, s | 212 | 213 | 245 | 202 | 252 | 211 |

At ss every figure is the same to four digits. At tt and ff no figure moved by more than 0.03 ps,
the largest moves being the edge latch's set and clear delays.
