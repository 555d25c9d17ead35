# pfd: short reset pulse

The pump's static offset is its UP/DN current mismatch times the detector's reset pulse, the time
both pump switches are on when both edges come together. The detector drew 44.5 ps at tt, 64.9 ps
at ss and 81 ps at ss with doubled wire loads, against 25 ps in the plan (Architecture plan,
section Injection and the tracking loop, budget table). The pulse was the reset loop's own delay:
the NAND of the two latch outputs, two inverters (1 and 2 fins, rvt), the 4-fin reset pmos, the
latch output inverter and the switch driver.

## First step: the NAND drives the reset gates

Without the two inverters, with the NAND's nmos at 4 fins to drive both reset gates, the reset
pulse fell to 25.7 ps (UP) and 21.8 ps (DN) at tt, but `pfd_both_signs` failed there: the width
difference at -20 and -40 ps was 4.3 and 6.1 ps off the zero-error case's, against 4 (`pfd` bench
through `signoff sim`, tt, schematic, on the working tree before commit 7c3cdee). The DN pulse
was 20.5, 22.2 and 23.0 ps longer than the skew at -20, -40 and -200 ps, so its end depended on
how long DN had been on.

Cause: `d_qb` carried the DN driver's 16 gate fins through the transmission gate that made the
non-inverting stage. During a set it fell to 0.19 V by the end of the set window and the 1-fin
keeper took it the rest of the way over about 40 ps, with `dn_x` behind the gate trailing it
(scratch copy of the bench deck at tt, skew -40 ps, ngspice, schematic). A reset that came
during this tail, as it does when DN is the later edge or both come together, found `d_qb` and
`dn_x` part way and ended DN early: at zero error, the case the check measures against, DN was
4.4 ps shorter than UP. The 45 ps pulse had hidden it, since the tail was over before the reset
came.

## The cell now

- `dn` comes from `d_q` through a 4-fin inverter (`dn_x`) and an 8/8-fin driver, like `upb` from
  `u_q`; `d_qb` carries only its own output inverter and keeper. The extra stage offsets the
  heavier load of `u_q`, which drives the 16-fin up driver.
- The latch output inverters are 4 fins, the NAND's series nmos slvt at 4 fins.
- The keepers are the other way round: a 20 nm pmos and a 40 nm nmos (see below).

The windows, set pulse and reset pulses through `signoff sim` of the `pfd` bench, commit ecab4c7,
schematic; the reset pulse is how long each switch gate (`upb`, `dn`) is past half the supply
with both edges together, and the swing how far it gets towards its rail:

| corner | reset pulse UP / DN | swing UP / DN | UP - DN at zero error | charge at zero error | `pfd_ok` | window late / early | CPU |
|---|---|---|---|---|---|---|---|
| tt | 18.4 / 19.0 ps | 101 / 103% | -0.41 ps | -0.085 fC | 1 | 24.4 / 25.6 ps | 53 s |
| ss | 25.5 / 27.1 ps | 100 / 102% | -1.16 ps | -0.088 fC | 1 | 28.1 / 26.9 ps | 50 s |
| ff | 13.8 / 14.4 ps | 101 / 103% | -0.54 ps | -0.075 fC | 1 | 21.9 / 21.9 ps | 52 s |

With doubled wire loads (`--at cwire=` twice the corner's, same bench and commit; at ss with the
set pulse at 20 ps, note pfd: phase_ok window) the reset pulse is 31.7 / 32.4 ps at ss and
15.5 / 16.0 ps at ff, the swings 101 / 102% at both, and `pfd_ok` is 1 (50 s and 49 s of CPU); a
scratch copy at tt gave 21.5 / 21.9 ps. At the four crossings the longer of the two is 22.0, 18.2,
27.1 and 14.4 ps (note pfd: phase_ok window at the crossings).

Both gates reach their rails within the pulse in every case, so each switch turns fully on. The
width difference follows the skew within 2.0 ps at 5, 20, 40 and 200 ps either way at the three
corners, the four crossings and with doubled wire loads (scratch copies of the same deck, ngspice,
schematic, which gave the `signoff sim` figures above to the last digit). The charge at zero error
is the pump's current mismatch over the pulse: the widths differ by 1.2 ps at most.

## Model figures

The `model` bench reads the reset pulse from its own detector deck (20 ps set pulses, the output
that the second edge starts at the smallest skew, 18 ps). `signoff sim`, schematic, commit ecab4c7,
against the figures recorded for the long pulse (commits 71f8ab9 and b06a04e, design note Model
decks: sources without breakpoints and the pending list):

| figure | ss, long pulse | ss, now | ff, long pulse | ff, now |
|---|---|---|---|---|
| `reset_pulse_ps` | 62.56 | 24.34 | 31.13 | 13.12 |
| worst pump offset over 20 seeds and three `vctrl` points, injection on / off | 28.1 (larger of the two) | 10.92 / 9.11 ps | 16.1 (larger of the two) | 5.09 / 6.80 ps |
| `dj_mismatch_pp_ps` | 6.883 | 5.461 | 4.098 | 2.660 |
| `foot_distance_min_ps` | 11.07 | 16.02 | 5.61 | 10.97 |
| `phase_ok_early_ps` / `_late_ps` | | 23 / 23 | | 23 / 23 |
| bench CPU | 225 s | 187 s | 245 s | 207 s |

The same detector measurement run alone at tt (`blocks.detector` on the cells of the ss run with
a tt header, outside signoff; at ss it gave the bench's 24.34 ps) gave a reset pulse of 17.47 ps
against 43.40 ps for the long pulse, and the window at 23 ps on both sides.

The pump offset fell with the pulse, by 2.6 times at ss and 2.4 times at ff, and `dj_mismatch`
still misses its 5 ps at ss; the rest is the pump's mismatch, which its DN trim addresses.

The `loop` bench at ff (`signoff sim`, schematic, commit ecab4c7, 1078 s of CPU, 9.5 minutes)
locked in 2 cycles with 0.61 ps of deterministic jitter, -58.8 dBc, a step error of 10.4%, a
first-cycle correction 0.0055 from the model's, `vctrl` drifting by 0.14 ps of detuning a cycle
(limit 0.5) and `phase_ok` high in every measured cycle.

## Power-up state

With the cell of commit 7c3cdee the `model` bench at ff stopped in its detector-zero run
(`zero: ngspice failed: Error: Transient op failed, timestep too small`, `signoff sim`,
schematic), as the arbiter window of commit 03d0095 had in an earlier sign-off. The deck presets
the oscillator's latch and the edge latches but not the detector, and runs without gmin stepping.
Source stepping either failed or ended on the midpoint of the reset loop: in a scratch copy that
converged, `u_qb` and `d_qb` sat at 0.349 V, `u_q` and `d_q` at 0.371 V and the reset at 0.49 V.
The latches' old keepers (20 nm nmos against a 40 nm pmos) leaned towards the set state, and the
reset loop fought both set, so the solver had no preferred state. Presetting both latches clear in
a scratch copy of the deck made it converge.

The cell now has a preferred state for every stored node while the reference is low:

- the latch keepers pull up with a 20 nm pmos and down with a 40 nm nmos, so both latches come
  up clear (the set stack of 4 + 4 slvt fins still overrides the pull-up, and the reset pmos
  overrides the weaker pull-down);
- the held `phase_ok` flop's master inverter has a 2-fin pmos, so it comes up with `fo_m2` high;
- the two inverters that delay the arbiters' precharge are lvt instead of rvt, since at ss and
  -40 C the rvt pair left `pre_b` undefined through source stepping and the arbiter nodes had no
  solution (a scratch copy converged once the arbiter nodes were preset).

Scratch copies of the ff detector-zero deck (ngspice, schematic), with signoff's header changed to
each case, and of the `pfd` bench's first cold run (skew 20 ps, the held flop from the operating
point). The ten cases are tt, ss, ff, the four crossings and each corner with doubled wire loads;
the zero deck was also run with `vctrl` at 0.30 V and at 0.35 V and another band code in eight of
them. A case that fails stops on "Transient op failed, timestep too small".

| cell | zero deck | zero deck, other `vctrl` and code | cold `pfd` run |
|---|---|---|---|
| chains and long reset (main) | 4 of 4 run (ss -40 C, ff, ff R and C x1.15, ff 2x) | 16 of 16 run | 4 of 4 run |
| arbiters and long reset (03d0095) | fails at ss -40 C, runs at ff, ff R and C x1.15, ff 2x | | 4 of 4 run |
| arbiters and short reset (7c3cdee) | fails at ff, ss -40 C, ff R and C x1.15 and ff 2x | | 10 of 10 run |
| and the keepers turned | fails at ss -40 C and ff R and C x1.15 | | fails at ss -40 C |
| and the held flop's master | fails at ss -40 C | | 10 of 10 run |
| and the lvt precharge delay (ecab4c7) | 10 of 10 run | 16 of 16 run | 10 of 10 run |

Through `signoff sim` the `model` bench then ran through at ff and ss, and the `pfd` bench at every
corner, crossing and doubled wire load that was run.
