# pfd: phase_ok window

`phase_ok` is high when two samples taken at the reference and divided edges are both high. Each
sample is a precharged, symmetric arbiter that races two matched paths. A path is a 16-fin slvt
inverter into a resistor and the gate of a 240-fin rvt device held off (its overlap and fringe
capacitance, about 6 fF), read by a 1-fin and a 2-fin inverter. The two paths of a sample differ
only in the resistor, 11.7k and 5.85k:

| sample | through 11.7k | through 5.85k | high when |
|---|---|---|---|
| late | reference edge | divided edge | the divided edge is not late by more than the window |
| early | divided edge | reference edge | the divided edge is not early by more than the window |

A window edge is the difference of the two paths' delays, which is the resistor difference times
the node's capacitance. The inverters, the arbiter's own delay and its decision threshold are the
same in both paths and drop out, so the window does not move with the device delays. The arbiters
are precharged while the reference is low and released by the reference edge. At the reference's
fall the held flop takes the NAND of the two samples, and two inverters later the precharge starts
again.

## Window per corner

`pfd` bench through `signoff sim`, schematic, commit ecab4c7, from a cold start. Each edge is halfway
between the last skew that read `phase_ok` = 1 and the first that read 0 in three halvings of 20 to
30 ps (resolution 1.25 ps).

| case | late edge (ps) | early edge (ps) | bench CPU (s) |
|---|---|---|---|
| tt, 0.70 V, 25 C | 24.4 | 25.6 | 53 |
| ss, 0.665 V, 125 C | 28.1 | 26.9 | 50 |
| ff, 0.735 V, -40 C | 21.9 | 21.9 | 52 |
| ss, doubled wire loads, 20 ps set pulse | 29.4 | 29.4 | 50 |
| ff, doubled wire loads | 23.1 | 23.1 | 49 |

The +/-20 ps cases read 1 and the +/-30 ps cases read 0 at every corner from a cold start, and the
+/-20 ps cases read 1 and the +/-40 ps cases 0 from the held flop preset to a locked cycle.
`pfd_both_signs` is met in every case. At tt with doubled wire loads a scratch copy of the same
deck (ngspice, schematic) gave 25.6 and 26.9 ps. At ss with doubled wire loads the bench's 9 ps set
pulse does not set the reference edge latch (scratch copy, ngspice), so the run sets it with
20 ps (`--at set_ps=20`), as the model's detector deck does; in the loop a retimer's edge sets the
latches (note loop: detector measurement fails with doubled wire loads).

The `model` bench reads the window from its own detector deck (skews of 18 and 28 ps either way)
as 23 ps on both sides at ss and at ff.

For the corner crossings see the note pfd: phase_ok window at the crossings.

## Limits

The window scales with the resistors (`rscale`, +/-15% at the corners and crossings) and with the
off device's capacitance, which moves with process and temperature but not with `cscale`. A window
of 25 ps spreads to 21.25 to 28.75 ps with the resistors alone, so the corners, the crossings and
the doubled wire loads use most of 20 to 30 ps (21.9 to 29.4 ps). Each window node carries one
wire load on about 6 fF, so doubling the wire loads moves the window by about 1 ps. The kit has no
mismatch models, and no mismatch run of the window was made.

## Earlier designs

Each sample used to be a static master-slave flop whose clock came through an RC delay (4-fin
inverter into 30k and 3.55f) and whose data came through five rvt inverters. A window edge was the
RC delay less the chain's delay and the flop's setup time, about 110 ps less 80 ps at tt, so it
held 24.4 to 26.9 ps at the three corners but left its range at every crossing (note pfd:
phase_ok window at the crossings) and with doubled wire loads, where the chain slowed far more than
the RC path. Before that, a sampler of four 40 nm inverters in each 30 ps delay passed +/-40 ps at
tt, and a form that sized the two sides differently moved them apart over the corners.

The arbiter form first held 21.9 to 28.1 ps at the corners and 20.6 to 29.4 ps at the crossings
(commit 03d0095), but with it a sign-off found no operating point in the `model` bench's
detector-zero run at ff, and the `loop` bench at ff missed its drift limit (0.74 ps a cycle
against 0.5). Both came back with the short reset pulse (commit 7c3cdee: the `model` bench at ff
stopped in the same run) and are gone with the power-up states of commit ecab4c7 (note pfd: short
reset pulse): the `model` bench at ff ran through, and the `loop` bench at ff locked with a drift
of 0.14 ps a cycle and `phase_ok` high in every measured cycle.
