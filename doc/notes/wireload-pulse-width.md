# Doubled wire loads: deterministic jitter follows the injection pulse's width

## What was seen

`make wireload` on a clean clone of commit 0c06db6 gave, at twice the wire load, deterministic
jitter of 4.26, 7.10 and 2.52 ps at tt, ss and ff against 2.39, 3.81 and 1.09 ps at the own
wire load, and at ss a reference spur of -29.62 dBc against -30 (-35.43 dBc at 1x).

## Cause

The `loop` bench at ss through `signoff sim`, at the own wire load and at twice it (`--at
cwire=3.45e-16`), on a clean clone of commit b9bb373, schematic:

| figure | 1x | 2x |
|---|---|---|
| injection pulse width (ps) | 18.04 | 24.64 |
| lock point `tphi_ps` | -7.94 | -7.02 |
| detector error in lock (ps) | -2.03 | -3.63 |
| deterministic jitter (ps) | 3.81 | 7.10 |
| reference spur (dBc) | -35.43 | -29.62 |

The lock point hardly moves, but the pulse is a third wider, and with it the injection's
correction D at the lock point: in lock the injection takes out, once a reference cycle, the
phase that the oscillator's detuning builds up over 16 cycles, so the sawtooth grows with D. The
detector's reset pulse grows too at 2x (27.1 to 32.4 ps at ss, `pfd` bench of commit ecab4c7), but
the lock point moves by less than 1 ps, so the jitter's growth is read here as the pulse's; the
share of each was not separated in a run.

The width is the delay from the reference edge through the 1-fin delay stage and the NOR to the
NAND, less the delay through the 4-fin clock inverter. Doubling the wire of one group of nodes
inside the cell at a time (`pulse` bench at ss, 1x elsewhere, landed cell 18.14 ps):

| nodes at twice their wire | width (ps) |
|---|---|
| none | 18.14 |
| all (`--at cwire=3.45e-16`) | 24.70 |
| `delay`, `late`, `lp` | 24.87 |
| `pulseb`, `sa`, `pa`, `pbb` (taper) | 17.76 |
| `refb`, `clk`, `hold`, `holdb`, `keepn`, `keepp` | 16.87 |

So the whole growth comes from the delay stage and the NOR, whose 1-fin and 2-fin devices drive
loads that are mostly wire.

## Attempts

1. The landed design of commit 0c06db6 (short reset pulse, arbiter window, pulse resize): the
   figures above.
2. A weaker injection, `Ninject_a` and `Ninject_b` of the oscillator from 12 to 8 fins (copy of
   the working tree after commit b9bb373, `loop` bench at ss with doubled wire loads): jitter
   5.27 ps and spur -32.49 dBc, pulse 24.59 ps. The jitter still fails, and a weaker injection
   lowers the slope of D at the lock point for every wire load (0.387 at ss now, at least 0.21
   allowed), so it was not carried on.
3. The width stage scaled so that its loads are devices, not wire. Trials on the `pulse` bench at
   ss (width at 1x and at 2x):

   | cell | 1x (ps) | 2x (ps) |
   |---|---|---|
   | landed: 1-fin lvt stage, 2-fin NOR | 18.14 | 24.70 |
   | 3-fin stage with a 12-fin gate load, NOR unchanged | 12.11 | 15.69 |
   | 1-fin slvt stage | 14.05 | 20.97 |
   | 2-fin slvt stage with a 4-fin gate load | no whole pulse | no whole pulse |
   | 3-fin stage, NOR at three times its fins, gate load 0, 6 or 12 fins | no whole pulse | no whole pulse |
   | the same with a 24-fin gate load | 14.34 | 15.31 |
   | the same with a 28-fin gate load | 15.82 | 17.09 |
   | the same with a 32-fin gate load | 17.07 | 18.55 |
   | the same with a 36-fin gate load | 18.17 | 19.79 |

   The 36-fin form kept the ss width but widened the pulse by 0.6 ps at tt, and the `model`
   bench at tt then gave `dj_mismatch` 5.33 ps against 4.76 (the foot of D moved 4 ps earlier);
   its `loop` runs at 1x gave jitter 2.58, 3.83 and 1.46 ps. The 32-fin form keeps the widths of
   the landed cell at tt and ff (12.27 and 8.91 ps against 12.47 and 8.77) and is 1.1 ps
   narrower at ss, and it landed (commit 9f7b0d8). Single-bench runs of that tree through
   `signoff sim`, schematic, at the own wire load:

   | figure | tt | ss | ff |
   |---|---|---|---|
   | `loop`: deterministic jitter (ps) | 2.34 (2.39 before) | 3.46 (3.81) | 1.17 (1.09) |
   | `loop`: reference spur (dBc) | -40.25 (-40.1) | -36.35 (-35.43) | -46.76 (-47.4) |
   | `loop`: step agreement (%) | 2.58 | 7.18 | 6.50 |
   | `loop`: first-cycle correction difference | 0.0514 (0.0514) | 0.0461 (0.0507) | 0.1018 (0.0004) |
   | `model`: `dj_mismatch` (ps) | 4.891 (4.76) | 4.856 (5.13) | 4.608 (4.23) |
   | `model`: `foot_distance_mismatch` (ps) | 5.52 (5.08) | 16.94 (16.06) | 20.97 (20.88) |
   | `model`: `injection_slope` | 0.4656 | 0.3506 | 0.5731 |
   | `model`: random jitter (ps) | 2.73 | 2.39 | 2.52 |

   `dj_mismatch` is now met at ss too. The first-cycle correction at ff moved from 0.0004 to
   0.1018, the transistors correcting 0.747 of the 4 ps step in the first cycle against the
   model's 0.849; the row moves with each change of the injection path and its cause is still
   not found (`signoff/pending`).

## Result

`make wireload` on a clean clone of commit 9f7b0d8 (JOBS=3, 157 CPU-minutes, 34 minutes), at
twice the wire load: deterministic jitter 2.84, 4.74 and 1.66 ps and reference spur -37.93,
-33.43 and -42.83 dBc at tt, ss and ff, so both rows hold at 2x (the jitter at ss with 5.2%);
the pulse is 13.14, 18.48 and 9.40 ps there (`inj` bench). The spur's stretch goal of -35 dBc
is missed at ss 2x, and the own first-cycle correction row keeps 0.2% at tt 2x; both stand in
`signoff/pending`.
