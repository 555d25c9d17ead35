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

## Third attempt: a threefold fine range in single devices, not landed

The third build keeps the floor replica on the filtered `vlow` tap and widens the fine range by
three instead of four. Every group of unit copies in the V-to-I and its replica is drawn as one
device of the same total fins with a source resistor of R divided by the unit count, so the
V-to-I has 17 transistors (18 on the landed design, 78 in the second build). The parts are sized
as follows.

| part | landed design | third build |
|---|---|---|
| mid-window reference | 8 units, 4 kohm, 0.8 pF | one device of 768 fins over 395.8 ohm, 1.333 kohm, 2.4 pF |
| tail | 4 units, mirror of 48 fins | one device of 384 fins over 791.7 ohm, mirror of 144 fins |
| input pair | 96 fins, 2 kohm | 288 fins, 666.7 ohm |
| output mirror | 16 fins | 48 fins |
| floor replica | none | the same tail, pair and mirror, turned round by a PMOS mirror of 48 fins into `itune` |
| band DAC offset | five units | three units |
| pump diodes | 4 fins, PMOS and NMOS | 29 fins PMOS, 30 fins NMOS |
| pump sources, step sources | 16 and 48 fins, 40 and 120 uA | 32 and 96 fins, about 11 and 33 uA |
| steering switches, PMOS and NMOS (step) | 8 and 6 fins (16 and 12) | 3 and 2 fins (6 and 4) |

The factor was taken from the `model` bench at tt. A range of three times the landed one
(7.57 LSB at tt against 2.52) left 24.8% and 21.0% of it at the other end of the temperature range,
which is about the quarter aimed for. The three offset units keep the band centres within about a
quarter of an LSB of where five units put them, since the fine current at mid-window is now
3.6 LSB from zero at `vlow`.

The pump was first cut by three with 16-fin sources on 12-fin diodes. That put fine gain times
pump current at lock at +1.6%, +44% and +7.4% of the landed design at tt, ss and ff, and the static
offset in lock at ss at 2.64 ps. The final pump runs at about 0.84 of that current. Its NMOS diode is one
fin wider than the PMOS diode, which moves the point where UP and DN match from about 0.26 V to
about 0.30 V (`pump` bench at ss, schematic), close to the lock point of every corner.

The figures below are from the final build, each from one run through `signoff sim` in schematic,
one bench at one corner. Random jitter is an estimate with BSIM-CMG's default noise parameters.

| figure | tt | ss | ff |
|---|---|---|---|
| `drift_locks`, fine range left, code picked at -40 C and at 125 C (`model`) | 1, 24.8%, 21.0% | tt only | tt only |
| lock time, worst of N = 12 and 16 at 250 and 281.25 MHz (`model`) | 2.010 us | 2.062 us | 1.898 us |
| random jitter (`model`) | 3.10 ps | 3.09 ps | 3.52 ps |
| random jitter of the landed design | 2.79 ps | 2.36 ps | 2.73 ps |
| lock code and `vctrl` (`model`) | 10, 0.317 V | 17, 0.321 V | 4, 0.353 V |
| fine gain at lock, landed design in parentheses | 6.65 (2.28) GHz/V | 3.26 (0.82) GHz/V | 11.25 (3.61) GHz/V |
| mean pump current at lock, landed design in parentheses | 12.2 (41.7) uA | 10.5 (34.1) uA | 15.0 (52.1) uA |
| fine gain times pump current against the landed design | -14.8% | +23.3% | -10.1% |
| static pump offset in lock without mismatch (`error_lock_ps`) | 0.51 ps | 1.73 ps | 0.87 ps |

The fine gain and pump current are the model's, from the parameters each `model` run wrote to its
case file, at the lock point of N = 16 and 250 MHz.

The `osc` bench at ss met every oscillator row: fmin 0.819 GHz (125 C), fmax 5.420 GHz (-40 C),
band overlap 5.28 steps (-40 C), overlap under mismatch 4.85 steps, slope-enhancement ratio 16.2,
and a start from the dead state in 11.2 ns.

A planted fault that leaves out the replica's PMOS turn-round, so that the foot current is added to
the fine current, failed the row. The `model` bench at tt on a copy with the patch applied gave
`drift_locks` = 0, with -32.5% and -18.3% of the fine range left.

### What is not met

Random jitter is over the 3 ps stretch at every corner, though inside the specification's 4 ps.
The tracking loop carries the V-to-I's noise current, the pump's and the filter resistor's through
a fine gain three times the landed one. The `noise` bench splits the estimate as follows.

| corner and pump | total | oscillator with its tuning chain | tracking loop |
|---|---|---|---|
| tt, final | 3.10 ps | 2.62 ps | 1.63 ps |
| ss, final | 3.09 ps | 2.77 ps | 1.33 ps |
| ff, first pump | 3.37 ps | 2.69 ps | 2.02 ps |

The oscillator term alone leaves room for a loop term of about 1.5, 1.2 and 1.3 ps at tt, ss and
ff under 3 ps, so the loop's noise power must fall by about a fifth at tt, a quarter at ss and
more than half at ff before the stretch is met. The
lower final pump raised the estimate by 0.07, 0.03 and 0.15 ps at tt, ss and ff, so the pump scale
trades the jitter against the ss loop gain.

Fine gain times pump current at ss is 23% over the landed design. The landed design's ss tuning
has a local dip at its lock point (0.82 GHz/V at 0.296 V against 1.09 at 0.26 V and 1.42 at
0.34 V), while the new ss curve is smooth at about three times the landed mean. The ratio between
ss and tt is therefore 1.45, wider than the 1.35 that two 15% bands allow, and no single pump scale
holds all three corners. The final scale keeps tt and ff inside 15%.

The `loop` bench at ss (whole transistor loop from preset code 20 at 0.211 V) locked, with 2.88 ps
of deterministic jitter, a reference spur of -41.0 dBc, a step error of 8.3% against the model and
1.74 mW. Its measured fine gain at the preset was 2.80 GHz/V against the model's 2.71 GHz/V.

The planted pump fault, with both UP sources at half their fins, still fails the lock-time row: the
`model` bench at tt on a copy with that patch applied missed lock in all four cases (6.0 us).

### Runs and CPU time

Each run is one bench at one corner through `signoff sim`, schematic, on the final build except
where marked. CPU time is user plus system of the run and its simulators.

| run | CPU time |
|---|---|
| `model` at tt | 477 s |
| `model` at ss | 436 s |
| `model` at ff | 471 s |
| `osc` at ss (-40 C, 25 C and 125 C) | 1226 s |
| `loop` at ss | 1492 s |
| `logic` | 53 s |
| `model` at tt, V-to-I replica fault | 634 s |
| `model` at tt, pump fault | 644 s |
| `noise` at ff, first pump | 250 s |
| `noise` at tt and ss | 244 s, 263 s |
| `pump` at ss, first pump and a trial | 232 s |
| `pump` at ss, final pump | 95 s |
| pytest | 22 s |
| `model` at tt, ss and ff, first pump | 496 s, 354 s, 394 s |

The `model` bench at tt took 477 s against 542 s on the landed design and 750 s on the second build.
The same build merged with the landed bench changes (the reference step inside the lock run,
`cshunt` on the whole-loop decks, the single-run impulse sensitivity) was run at ff through
`signoff sim`, schematic. The `divider_top` bench counted exactly at both ratios at 10.88 GHz
(-40 C) and 11.06 GHz (125 C), and the `osc` bench met every oscillator row (fmin 1.42 GHz at
125 C, least overlap 5.54 steps). The `loop` bench locked from preset code 8 at 0.223 V, but its
phase error wandered between 5 and 10 ps over the judged cycles, the lock point sat 7.4 ps from
the foot of D(t_phi) (15.2 ps on the landed design), the deterministic jitter rose to 3.79 ps
(1.58 ps on the landed design) and the step error to 21.7% against the 20% limit. The bench's fine
gain over the window at that code was 8.64 GHz/V against the model's 5.79 GHz/V at the preset
`vctrl`, since the floor replica bends the law at the bottom of the window. The `osc` and `loop`
benches at tt, the `noise` bench at ff on the final pump, and the `inj` and `duty` benches were
not run on this build.

### Outcome

The build holds the drift row, but it was not landed: it breaks the step agreement at ff, halves
the margin of the deterministic jitter there, loses the random-jitter stretch at every corner and
leaves the ss loop gain 23% high. The row stays unmet on the landed design after three attempts.
What the next design needs is a law that stays straight down to the window bottom at ff (or a
lock point held away from it) and less loop noise through the larger fine gain; the alternative
left open in the first section, a band step by the logic when `vctrl` nears a window end, needs no
larger fine gain at all.
