# charge pump bench: clamp transient stopped at ss and -40 C

At ss, 0.665 V and -40 C the charge pump deck's DC sweep ran and its clamp transient stopped at
400.19 ns with a time step of 1.25e-22 s at `icpc`, the bias input of the clamped copy (`make
crossings`, `signoff sim` of the `pump` bench, schematic). The stop came 70 ps after `hold_low`
began to fall, as `run` rises and the pass gates connect the source gates to the mirrors. `gate_up`,
held at vdd while the pump was held, then shares its charge with `icpc`, and `gate_dn` rises from 0
towards the nmos mirror's level. The high and middle clamp times were missing, so charge_pump and
loop_filter were not shown at this crossing.

## Cause

The stop is in the solver's time-step control, not in the circuit. A copy of the deck with the
clamped pump and its loop filter alone stops at the same 400.19 ns. With a 1 ps step limit the same
copy runs through the release: `icpc` rises from 0.281 V to 0.337 V at 400.20 ns and is back at
0.281 V by 400.9 ns, `gate_up` settles on `icpc`, and `gate_dn` settles at 0.352 V, the level of
the nmos mirror. A 10 ps step limit, a relative tolerance of 1e-4 and `trtol=1` each run through as
well and settle these nodes within 0.2 mV of the 1 ps run. Gear integration, a 0.1 ns step limit
and 1 aF on every node (`cshunt=1e-18`) stop at the same time point as the default. These runs were
made by ngspice on the deck that signoff wrote for ss and -40 C, on the schematic. The 1 ps run of
the reduced copy took 6.5 CPU-minutes, so a global step limit is too dear for the whole deck.

## Fix

The deck sets `.options trtol=1`, a truncation-error check seven times stricter than the default.
It acts on the transient's step alone, so the DC figures of the five unclamped copies are
unchanged. No cell was changed.

| figure | ss, -40 C |
|---|---|
| cp_mismatch_inj0_max_pct | 7.37 |
| cp_mismatch_inj1_max_pct | 8.939 |
| cp_leak_max_na | 4.986 |
| clamp_low_ns | 296.8 |
| clamp_high_ns | 377.3 |
| clamp_mid_ns | 189.5 |
| clamp_mid_error_mv | 1.756 |

The middle clamp at ss and -40 C takes longer than at the other crossings and 14 ns longer than at
the ss corner, and 390 ns after `hold_mid` rises `vctrl` is still 1.756 mV above the middle of the
window. No specification row limits either figure.

At the other three crossings every figure is the same to four digits as without the option (`make
crossings` before and after the change).

At the three corners the deck with and without `trtol=1` gives these figures (`pump` bench through
`signoff sim`, and the same deck without the option by ngspice, schematic).

| figure | tt, now | tt, before | ss, now | ss, before | ff, now | ff, before |
|---|---|---|---|---|---|---|
| cp_mismatch_inj0_max_pct | 8.537 | 8.537 | 19.01 | 19.01 | 6.508 | 6.508 |
| cp_mismatch_inj1_max_pct | 9.34 | 9.34 | 23.13 | 23.13 | 6.452 | 6.452 |
| cp_mismatch_inj0_mid_pct | 0.1835 | 0.1835 | -0.9675 | -0.9675 | 0.124 | 0.124 |
| cp_leak_max_na | 5.001 | 5.001 | 4.808 | 4.808 | 5.021 | 5.021 |
| clamp_low_ns | 210.5 | 210.5 | 317.8 | 317.8 | 133.8 | 133.8 |
| clamp_high_ns | 261.3 | 261.3 | 388.2 | 388.2 | 160.3 | none |
| clamp_mid_ns | 116.2 | 116.2 | 175.2 | 175.2 | 69.33 | none |
| clamp_mid_error_mv | 0.706 | 0.706 | 1.616 | 1.616 | 0.1951 | none |
| CPU, s | 119 | 121 | 92 | 99 | 92 | 46 |

Without the option the deck also stops at the ff corner, at 400.16 ns with a time step of 1.25e-22 s
at `icpc`, so the ff corner had printed no high or middle clamp time either. With the option it
runs through. At tt and ss the option changes no figure in its fourth digit.
