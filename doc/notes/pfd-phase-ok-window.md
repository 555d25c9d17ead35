# pfd: phase_ok window

`phase_ok` is high when two samples taken at the reference and divided edges are both high. The
two samples are one circuit used twice, with the reference and divided edges swapped:

| sample | clock | data | high when |
|---|---|---|---|
| late | reference edge through the RC delay | divided edge through the chain | the divided edge is not late by more than the window |
| early | divided edge through the RC delay | reference edge through the chain | the divided edge is not early by more than the window |

The RC delay is a 4-fin inverter into 30k and 3.55f, read out by two inverters. The chain is five
rvt inverters of 40, 40, 60, 40 and 40 nm. Each flop is the same static master-slave flop as before.
A window edge is the RC path's delay less the chain's delay and the flop's setup time, and both
sides have the same three parts, so the window is symmetric and the setup time no longer moves its
center.

## Window per corner

`pfd` bench through signoff sim, schematic, from a cold start. Each edge is halfway between the
last skew that read `phase_ok` = 1 and the first that read 0 in three halvings of 20 to 30 ps
(resolution 1.25 ps).

| corner | late edge (ps) | early edge (ps) | bench CPU (s) |
|---|---|---|---|
| tt, 0.70 V, 25 C | 25.6 | 25.6 | 82 and 90 (two runs) |
| ss, 0.665 V, 125 C | 26.9 | 25.6 | 88 |
| ff, 0.735 V, -40 C | 24.4 | 24.4 | 96 |

The +/-20 ps cases read 1 and the +/-30 ps cases read 0 at every corner from a cold start, and the
+/-20 ps cases also read 1 from the samplers preset to a locked cycle.

Both edges are held at 20 to 30 ps at every corner as the rows `phase_ok_window_late` and
`phase_ok_window_early`. Since halvings between 20 and 30 ps can only give an edge inside those
limits, the bench halves 10 to 20 ps instead when the 20 ps case reads 0, and 30 to 40 ps when the
30 ps case reads 1. Two runs at tt in scratch copies with the late RC resistor changed (signoff sim,
schematic) gave 39.4 ps for the late edge with 60k, and 10.6 ps for both edges with 3k, since
`phase_ok` needs both samples high. The landed design gave 25.6 ps for both edges at tt again, in
99 s of CPU for the whole bench.

## Why two kinds of delay

The window must stay within 20 to 30 ps, a spread of 1.5 over the corners. A delay of one kind
spreads further. A chain of ten 1-fin inverters, each loaded by the next and a wire load, was run
at the three corners outside sign-off (schematic):

| stage | ss / tt | ff / tt |
|---|---|---|
| slvt, 20 nm | 1.47 | 0.71 |
| lvt, 20 nm | 1.51 | 0.69 |
| lvt, 40 nm | 1.56 | 0.67 |
| rvt, 40 nm | 1.63 | 0.62 |
| rvt, 60 nm | 1.62 | 0.61 |

An ideal RC scales with rscale times cscale, 1.32 at ss and 0.72 at ff. No single kind holds
20 to 30 ps at all three corners, since its ss and ff delays differ by 1.8 to 2.7 times. The RC
path slows least at ss and the rvt chain slows most at ss and speeds up most at ff, so their
difference stays within a few picoseconds. The chain uses rvt at 40 and 60 nm for that reason.

## Earlier designs

The first sampler used four 40 nm inverters in each 30 ps delay and still passed +/-40 ps at tt.
The next one built each side differently: the late side put a 30k/2.2f RC on the clock and seven
lvt inverters on the data, the early side eleven 40 nm lvt inverters on the clock and a 30k/4.6f
RC on the data, and the early check read the inverse of its sample. Sized apart, the two sides
moved apart over the corners: the late edge fell under 20 ps at ff, and the early edge was about
20.6 ps at ss, where the -20 ps case resolved by the sampler's previous state.

## Limits

Each edge is the difference of two delays, about 80 ps in the chain and 110 ps in the RC path at
tt (an exploratory run outside sign-off, schematic), so a few percent of mismatch between them
moves an edge by a few picoseconds. The kit has no
mismatch models, and no mismatch run of the window was made.

## Redesign as precharged arbiters, not landed

The corner crossings (doc/crossings.md) and doubled wire loads took the window outside 20 to 30 ps,
since it is the difference of an RC delay and a device chain. A redesign made each sample a
precharged, symmetric arbiter racing two matched paths whose resistors (11.7k and 5.85k) and an
off 240-fin device as the load set the window. Through `signoff sim` of the `pfd` bench on branch
window (commit 03d0095, schematic) it held 21.9 to 28.1 ps at the corners, 20.6 to 29.4 ps at the
four crossings and 23.1 to 26.9 ps with doubled wire loads at tt and ff, and the `loop` bench at
ss locked with `phase_ok` high. In the clean-clone sign-off of commit 00dcd09, however, the
`model` bench at ff found no operating point in its detector-zero run (transient operating point,
time step too small) and the `loop` bench at ff missed the lock rule's drift limit (0.74 ps a
cycle against 0.5). The cell went back to the form above, and the crossing stays pending.
