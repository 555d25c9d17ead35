# control: tracking took 197 of its 200 cycles, and a timeout was silent

At ss, N = 12, 281.25 MHz (model parameters of the model bench, logic in Icarus) tracking took
197 of its 200 cycles: the phase error came back from about -900 ps with a time constant of about
40 cycles, as `vctrl` settled near the window bottom where the fine gain is lowest. With both
edges of the `phase_ok` window at 20 ps, the low end of its row, every tracking timed out, each
timeout re-ran the same search to the same code, and the part never locked; no status bit said
why.

Cause: the 200-cycle limit had been set from the typical start and left no margin for the slow
corner and the narrow window, and a timeout restarted silently.

Fix: the limit is 300 cycles and a timeout sets a sticky status bit. The worst tracking time of
the `logic` bench over the three corners' parameters, both ratios, both reference ends and the
window at its files' edges, at 20 ps and at 30 ps is 203 cycles (ss, N = 12, 281.25 MHz, 20 ps),
0.68 of the limit. The start's budget with tracking at the limit is 728 cycles, 2.91 us at
250 MHz; with the worst measured tracking it is 631 cycles, 2.52 us.
