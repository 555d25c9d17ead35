# pfd: phase_ok window

`phase_ok` is high when two samples taken in a reference cycle are both high. Each sample is an
arbiter that decides which of two edges rose first, and the two samples are one circuit used twice
with the reference and divided edges swapped:

| sample | first input | second input | high when |
|---|---|---|---|
| late | reference edge through 11.7k | divided edge through 5.85k | the divided edge wins, so it is not late by more than the window |
| early | divided edge through 11.7k | reference edge through 5.85k | the reference edge wins, so the divided edge is not early by more than the window |

Every input path is the same circuit: a 16-fin slvt inverter, the resistor, a node loaded by an
off 240-fin rvt nmos (gate on the node, drain, source at vdd), and a readout of a 1-fin slvt and a
2-fin lvt inverter. The two paths of a sample differ only in the resistor, so the window is about
0.69 times 5.85k times the node capacitance (about 6 fF), and the driver and readout delays cancel.

The arbiter holds two precharged nodes. Each is pulled down by its input in series with a device
gated by the other node, and cross-coupled pmos devices hold the loser high. It is symmetric, so
it has no setup time and no offset apart from mismatch. The nodes are precharged while the
reference edge is low and released as soon as it rises. The precharge comes from the held flop's
clock through two 40 nm inverters, so a decision stays valid through the clear until the held flop
has taken it. The NAND of the two samples, the held flop and the timing of `phase_ok` are the same
as before.

## Why a resistor and an off device

The corners set rscale and cscale together (1.15 at ss, 0.85 at ff, and the crossings pair 0.85
with ss and 1.15 with ff). An ideal R times an ideal C therefore spans 0.72 to 1.32, which is
wider than the 1.5 that 20 to 30 ps allows. The resistor alone spans 0.85 to 1.15, a ratio of 1.35,
and leaves about 10% for everything else.

A gate capacitance in inversion cannot carry the other factor, because the kit's model cards set
the oxide thickness to 0.75, 1.0 and 1.25 nm at ff, tt and ss. With a pmos in inversion as the
capacitor, the delay per unit of resistance fell 18% at ss and rose 32% at ff. The overlap and
fringe capacitance of an off device is a fixed parameter of the cards. With an ideal 10k into 80
off fins, the delay per unit of resistance stayed within 2.5% over the three corners and the four
crossings. These figures come from exploratory decks of the two paths alone, outside sign-off
(schematic). The design therefore rests on the model cards keeping the overlap capacitance fixed
over the corners.

The direct path also carries a resistor, half the delayed one, so that both readouts see a slow
ramp. An inverter reading a slow ramp has a delay that grows with its load and varies by corner.
With a bare direct path, a doubled wire load at ss moved the window by 2.7 ps in the exploratory
deck, 1.1 ps of it on the first readout's output alone.

## Window in every case

`pfd` bench through `signoff sim`, schematic, commit 03d0095. Each edge is halfway between the last
skew that read `phase_ok` = 1 and the first that read 0 in three halvings of 20 to 30 ps from a
cold start (resolution 1.25 ps). `pfd_ok` also needs +/-20 ps to read 1 and +/-30 ps to read 0
from a cold start, +/-20 ps to read 1 and +/-40 ps to read 0 from a locked cycle, and the pump
charge to take the error's sign at 5 to 200 ps. The cold cases now read `phase_ok` at 0.78 ns,
100 ps later than before, because with doubled wire loads at ss it was still falling at 0.68 ns.
The deck loads its own nets with `{cwire}` and routes `phase_ok` to its load through
`{200*rscale}` and `{0.5f*cscale}`, so `signoff sim` takes `--at` for all three.

| case | before, late / early (ps) | after, late / early (ps) | pfd_ok after | CPU (s) |
|---|---|---|---|---|
| tt | 25.6 / 25.6 | 24.4 / 25.6 | 1 | 110 |
| ss | 26.9 / 25.6 | 28.1 / 26.9 | 1 | 99 |
| ff | 24.4 / 24.4 | 21.9 / 21.9 | 1 | 115 |
| ss, -40 C | beyond 30 | 28.1 / 28.1 | 1 | 109 |
| ff, 125 C, 0.665 V | under 20 | 21.9 / 21.9 | 1 | 98 |
| ss, R and C x0.85 | under 20 | 21.9 / 20.6 | 1 | 120 |
| ff, R and C x1.15 | beyond 40 | 29.4 / 29.4 | 1 | 132 |
| tt, wire loads x2 | under 11.3 | 25.6 / 26.9 | 1 | 110 |
| ss, wire loads x2 | no figure | no figure (see below) | - | 97 |
| ff, wire loads x2 | 16.9 / 16.9 | 23.1 / 23.1 | 1 | 110 |

The earlier figures at the three corners come from the design before this change. Those at the
crossings come from `make crossings` at commit 07b2420 (the corner crossings record), where the
bench could only tell on which side of its range each edge lay. The figures with doubled wire
loads before the change come from this change's bench deck on a copy of commit ac159e1 (`pfd`
bench through `signoff sim`, schematic, 101 and 121 CPU-seconds). At tt even the 11.25 ps skew
read 0.

At ss with doubled wire loads the bench gives no figure. The reference edge latch, set by the
bench's 9 ps pulse through a kit INVx1, no longer sets, so `ref_edge` never rises. The edge latch
was known to miss 6 and 9 ps set pulses at ss in an earlier form (pfd: own flip-flops instead of
kit cells). The `model` bench's detector deck sets both latches with 9 ps pulses, which is the
likely reason it stops at ss with doubled wire loads, but that deck was not run again. In the loop
the latch is set by a retimer's edge, not by a pulse.

## Finer edges at the ends

The bench's halvings only place an edge within 1.25 ps, so the cases nearest the limits were run
again in a private copy of signoff's deck with seven halvings of 14 to 36 ps (0.17 ps) from a cold
start, reading `phase_ok` at 0.83 ns. For ss with doubled wire loads the reference set pulse was
widened to 20 ps so that the latch sets. ngspice on the decks that `signoff sim` wrote at commit
03d0095, schematic:

| case | late (ps) | early (ps) |
|---|---|---|
| ss, R and C x0.85 | 21.48 | 20.27 |
| ff, R and C x1.15 | 29.21 | 29.38 |
| ss, wire loads x2, 20 ps reference set pulse | 29.73 | 29.73 |

Skew is the bench's source skew. At ss the reference latch, set by a pulse, is about 0.6 ps
slower than the divided one, set by a level, so the late edge reads that much wider and the early
one that much narrower than the skew between `ref_edge` and `div_edge`.

## In the loop

`loop` bench at ss through `signoff sim`, commit 03d0095, whole transistor loop (schematic, 980
CPU-seconds): locked after 4 cycles, `phase_ok` high in every measured cycle, deterministic jitter
3.108 ps, reference spur -40.61 dBc, step agreement 2.01% and power 1.431 mW, so every loop row
is met at ss. `model` bench at tt, same commit (model from transistor benches, 498 CPU-seconds):
the detector deck's window reads 23.0 ps on both sides (halfway between its 18 and 28 ps skews)
and the lock time is 1.93 us. Its rows `dj_mismatch`, `foot_distance_mismatch` and `drift_lock`
miss as they did before the change (5.864 ps, -0.12 ps and 0), all three already pending.

## Limits

The margins are small: 0.27 ps at ss with R and C x0.85 (early edge), 0.62 ps at ff with R and C
x1.15 and 0.27 ps at ss with doubled wire loads. The resistor alone uses 0.35 of the 0.5 that 20
to 30 ps allows, so a resistor spread wider than 15% could not be held by this circuit. No mismatch run
of the window was made. The kit has no mismatch models, and the arbiter's offset is set by the
mismatch of its two halves and of the two paths of each sample.

## Earlier designs

The design before this one put an RC delay (a 4-fin inverter into 30k and 3.55f, read out by two
inverters) on the clock of a static master-slave flop and a chain of five 1-fin rvt inverters on
its data. A window edge was the RC path's delay less the chain's and the flop's setup time. The
two delays of different kinds tracked over the three corners, where the passives spread with the
devices, but left 20 to 30 ps at every crossing and with doubled wire loads (pfd: phase_ok window
at the crossings). Before that, the two sides were sized apart (an RC on the late side's clock and
eleven inverters on the early side's) and moved apart over the corners, and the first sampler,
with four 40 nm inverters in each delay, still passed +/-40 ps at tt.
