# loop: detector measurement fails with doubled wire loads

## What was seen

`make wireload` on a clean clone of commit 036aa9e (schematic, every wire load at twice the
corner's `cwire`) ran the `loop` bench at every corner. Each 2x run finished its whole transistor
loop and then stopped in the detector part of the model's parameters, so the bench printed no
figure and every loop row is a failed run in the table of the README's section Doubled wire loads.

| corner | cwire at 2x | where the bench stopped |
|---|---|---|
| tt | 0.30 fF | phase_ok is low at every swept skew |
| ss | 0.345 fF | detector: no whole pump pulse at -38 ps |
| ff | 0.255 fF | phase_ok is low at every swept skew |

The detector deck sets both edge latches from 9 ps pulses through kit inverters and moves the
divided edge by -38, -28, -18, 18, 28 and 38 ps. At the own wire load `phase_ok` holds at +/-18 ps
and clears at +/-28 ps at every corner. At 2x it is low already at +/-18 ps at tt and ff, so the
window is narrower than 18 ps on both sides. At ss neither pump output pulses at any skew and
`phase_ok` stays high. The `pfd` bench later showed that at ss with doubled wire loads an edge
latch no longer sets from a 9 ps pulse through a kit INVx1. The detector deck sets both latches
that way, which would explain the missing pulses, but the detector deck was not run again.

## The transistor loop at 2x

The traces of the three 2x transistor runs were read again with the bench's own functions
(cycles, lock test, deterministic jitter, spur, supply power over the same 8 cycles). The lock
test's drift limit used the oscillator gain of the 1x run, because the 2x run printed none. On the
1x runs this reproduces the bench's printed figures exactly.

| corner | locked | settle cycles | dj_pp (ps) | spur (dBc) | power (mW) | phase_ok high, measured cycles | detector error in lock (ps) |
|---|---|---|---|---|---|---|---|
| tt 1x | yes | 2 | 2.86 | -39.0 | 1.694 | 100% | -2.1 |
| tt 2x | yes | 2 | 3.40 | -37.3 | 1.708 | 100% | +1.6 |
| ss 1x | yes | 4 | 3.07 | -40.7 | 1.426 | 100% | +4.4 |
| ss 2x | yes | 4 | 4.08 | -35.8 | 1.441 | 0% | +7.0 |
| ff 1x | yes | 2 | 1.58 | -51.9 | 2.095 | 100% | -1.2 |
| ff 2x | yes | 2 | 2.03 | -41.6 | 2.104 | 100% | -1.1 |

The loop locks at every corner with doubled wire loads, and jitter, spur and power stay inside
their limits (the ss jitter keeps 18%). At ss, however, `phase_ok` is low in every measured cycle
of the locked loop. The logic ends tracking on 16 cycles of `phase_ok` and declares loss of lock
on its misses, so at ss with doubled wire loads the IP would not report lock. Step agreement has
no figure at any corner, since the model's detector parameters could not be measured.

The `pfd` bench could not be run with `--at cwire` at the time, because its deck used `{cwire}`
only inside the cells and `signoff sim` refused it. Its deck now loads its own nets with
`{cwire}`.

## Fix

A rebuilt `phase_ok` window that no longer depends on device delays held 20 to 30 ps in the `pfd`
bench at tt and ff with doubled wire loads, but was not landed at first (pfd: phase_ok window). It
landed with commit ecab4c7, where the `pfd` bench with doubled wire loads gave 29.4 ps at ss (with
20 ps set pulses) and 23.1 ps at ff on both sides. `make wireload` ran again on a clean
clone of commit 9f7b0d8, after which two of its rows stay pending (`wireload_ref_spur_stretch`
and `wireload_first_cycle_correction_diff`).

The detector deck of the model's parameters set both edge latches from 9 ps pulses, narrower
than any pulse the latches see in the loop, where a retimer's edge sets them. At ss with doubled
wire loads the reference latch no longer set from it. The deck now uses 20 ps pulses. Its
`blocks.detector` run alone at ss (schematic, on the cells of commit e682609) gives the same
`phase_ok` readings and a reset pulse of 62.95 ps against 62.93 ps with 9 ps pulses at the own
wire load, and with doubled wire loads it now measures (reset pulse 78.5 ps, `phase_ok` high at
+/-18 and +/-28 ps).
