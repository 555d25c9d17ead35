# Model: the fine range does not cover the temperature drift

The band search keeps the code whose mid-window frequency is nearest the target, so that the
tracking loop can follow temperature after lock (design review S4). The `model` bench checks this
at tt, N = 16 and 250 MHz. It fits the oscillator law at -40 C and at 125 C to codes 8, 11 and 14
(fit residual 0.016% at both ends), picks the code at one end as the search would, and locks the
model with that code and the tuning of the other end.

| code picked at | code | fine range left at the other end | model at the other end |
|---|---|---|---|
| -40 C | 11 | -47.9% (the oscillator is faster at 125 C, so the loop must tune down) | no lock, `vctrl` at 0 V |
| 125 C | 9 | -41.0% (slower at -40 C, the loop must tune up) | no lock, `vctrl` at the supply |

A negative share means the target lies beyond the end of the window by that share of the fine
range. The oscillator at a fixed code moves by about two codes between the ends of the
temperature range, while the window (0.20 to 0.45 V) spans about 2.5 codes, so a code picked in
the middle of the window keeps about 1.25 codes either way. The run was the `model` bench through
`signoff sim` at tt (schematic block runs, model loops, blocks other than the tuning chain at
25 C). No fix has been made: either the fine range grows to cover the drift with margin, or the
logic searches again when `vctrl` nears a window end, and that choice is open.

## Second attempt: a fourfold fine range with a floor replica, not landed

Tuning-chain probes at -40 C and 125 C at each corner (schematic, through `signoff sim`, scripts
outside the repository) put the move of the code that centres the target at 2.73 LSB at tt, 2.70
at ss and 2.35 at ff, against a window of 2.1 to 2.5 LSB. In LSB at -40 C, with plus meaning faster
when hot, it splits as follows.

| corner | ramp charge | latch delay | reference current | band DAC beyond the reference | V-to-I beyond the reference | total |
|---|---|---|---|---|---|---|
| tt | +2.14 | -0.82 | +0.55 | +0.43 | +0.52 | +2.82 |
| ss | +3.74 | -2.32 | +0.36 | +0.46 | +0.43 | +2.67 |
| ff | +1.23 | -0.31 | +0.60 | +0.38 | +0.61 | +2.51 |

A supply 1% higher moves the needed code by -0.18, -0.36 and -0.11 LSB. The ramp-charge and
latch-delay terms pull against each other by amounts that change by half across corners, and the
resistors carry no temperature coefficient, so a compensated reference was judged to leave a
residual as large as the margin it would buy. A fourfold V-to-I alone made the move worse (4.28 LSB
at tt), since the slvt pair's current at `vlow` grows with temperature and scales with it.

The change that was built widens the fine range instead: the V-to-I scaled by four at the same
density, with a floor replica whose input sits on a filtered `vlow` tap and whose output is
subtracted at `itune`, so the fine current is zero at the window bottom at every temperature; the
band DAC offset cut from five units to two to keep the band centres; and the pump currents cut by
four to 10 and 40 uA to keep the loop gain. The plan of this change was reviewed before it was
built (design review, fourth part). On that build the `model` bench at tt held the row: the fine
range grew to 10.1 LSB, the code picked at -40 C (10) left 30.9% of it at 125 C and the code picked
at 125 C (8) left 29.3% at -40 C, and both locked. A planted fault that turns the replica's
subtraction into an addition failed the row.

The build did not land, for these reasons, each from a run of it through `signoff sim`
(schematic):

- Random jitter rose to 3.25, 3.17 and 3.63 ps at tt, ss and ff (`model` bench), inside the
  specification's 4 ps but over the 3 ps stretch at every corner.
- The fine gain at lock became 8.87, 4.27 and 14.9 GHz/V, and fine gain times pump current stayed
  within 5% at tt and ff but rose by 40% at ss; the pump's static offset in lock without mismatch
  was 3.31 ps at ss against the 2 ps budget of design review C1.
- At ff and N = 12 the search ended at code 0 and the old end-code rule read it as dead
  (`model` bench at ff). The rule was changed in the logic, which has landed (design review R6).
  Three logic-bench cases placed for a fine range of 2.5 LSB had to be re-placed.
- The V-to-I grew from 18 to 78 devices, and the tuning-chain benches took 25 to 50% more CPU
  (`model` bench at tt 750 s against 542 s), which the CI budget could not carry.
- The `loop` bench ran at tt only (locked, 2.25 ps deterministic jitter, -40.8 dBc, 13.4% step
  error); `loop` at ss and ff, `osc` at tt and ff and `noise` were not run on it.

The next attempt keeps the floor replica and the wider range, writes the V-to-I's unit copies as
single devices of the same total fins, and sizes the range so that the ss loop gain and pump offset
stay inside their budgets.
