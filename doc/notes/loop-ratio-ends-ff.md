# Loop bench at N = 12 and at 281.25 MHz

The `loop` bench was run at ff once for N = 12 at 250 MHz (3.0 GHz) and once for N = 16 at
281.25 MHz (4.5 GHz), each as `make loop CORNER=ff RATIO=.. FREF=..` with 60 cycles before the
step (`loop` bench through `signoff sim`, schematic). Neither run reached the end of its transient,
so neither gave a lock verdict, jitter, spur or step error.

| setting | commit | preset | stopped at | whole cycles | CPU, wall |
|---|---|---|---|---|---|
| N = 12, 250 MHz | 62e1d4b | code 2, 0.3115 V | 21.40 ns | 5 of 68 | 514 s, 6.0 min |
| N = 16, 281.25 MHz | 908c434 | code 7, 0.2967 V | 21.53 ns | 5 of 68 | 389 s, 5.3 min |

## Time step too small

Both whole-loop runs stopped with "timestep too small" (time step 5e-24 s) at node
`xenable.n_m0_s`, an internal node of the static kit buffer that drives `enable`. Both stops came
28 ps after a rising `outp` edge and over 100 ps from any reference edge, with the 4 ps limit
binding up to that point. This is the failure of the note Simulation time of the whole loop, where 1 aF on every
node (`cshunt=1e-18`) let the 4.0 GHz decks through. The failing N = 16 deck run again by hand
stopped at the same time and node (206 s of CPU), and the same deck with `cshunt=1e-17` ran past
it to 32 ns (269 s), both scratch runs at ff, schematic. The failure is thus in the solver at
nodes with almost no capacitance, and it moves with the edge timing of the run.

## N = 12: the divider's first count

The N = 12 run was not settling when it stopped. Its divider counted 16 `outp` periods between
the first two `div_edge` edges and 12 after that, so the bench's start, placed 60 ps before the
first divided edge, became a start about 1.3 ns off after one cycle.

| cycle | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| `outp` edges in the cycle | 13 | 14 | 14 | 13 | 12 |
| detector error (ps) | 58.9 | 1177 | 479 | -220 | -562 |
| `vctrl` (V) | 0.312 | 0.319 | 0.471 | 0.401 | 0.236 |

The operating point leaves the divide-by-3/4 counter in a state that the divide-by-3 sequence does
not pass through, so its first turn takes four prescaler periods (read from the divider's circuit,
not probed). At tt the same setting started at code 6 and counted 12 from the first edge. The bench
assumes that the first divided interval is already N periods long. The alignment run cannot see the
second divided edge, because `div_edge` is not cleared before the first reference edge.

## The same decks with 10 aF a node

Both failing decks were run by hand to their end with `cshunt=1e-17` and nothing else changed, and
their waveforms were read with the bench's own cycle, lock, jitter and spur functions (scratch runs
at ff, schematic; no model step, so no step error or foot). Both ran through all 68.5 cycles.

| setting | locked by the bench's rule | from cycle | DJ | spur | `tphi_ps` | detector error | CPU |
|---|---|---|---|---|---|---|---|
| N = 12, 250 MHz | yes | 12 | 2.53 ps | -47.2 dBc | -0.03 | -5.9 ps | 1863 s |
| N = 16, 281.25 MHz | yes | 1 | 2.14 ps | -46.4 dBc | -3.80 | -2.0 ps | 1790 s |

At N = 12 the loop came back from the long first count after 11 to 14 edges a cycle in cycles 1
to 8. The detector error then crept from -17.6 ps (cycle 18) to -4.9 ps (cycle 58) while `vctrl`
fell by 2.3 mV, too slowly to fail the bench's drift rule (0.01 ps of detuning a cycle).

## Dry checks at tt

Before the ff runs both settings ran at tt with 16 cycles before the step (`loop` bench through
`signoff sim`, schematic). At N = 12 (commit 908c434) the divided path counted 12 in every cycle
and the detector error settled at about -1.6 ps from cycle 11, but the block runs behind the model
failed because the injection run was too short for 3.0 GHz (lengthened in 62e1d4b). The N = 16 run
used the bench of 908c434 without its longer block runs, which do not act at 4.5 GHz. At N = 16 and
281.25 MHz the loop settled to -0.4 ps with `tphi_ps` at -7.3 (8.7 ps from the foot), 3.76 ps of
deterministic jitter, a spur of -40.7 dBc and a step error of 4.95%. It read as not locked, since
`vctrl` still drifted by 0.71 mV over the last 8 of only 16 cycles (1.0 ps of detuning a cycle).

## Fix

The whole-loop decks have no breakpoint inside the run and no `cshunt` (note Simulation time of
the whole loop, section Time step too small at the reference's breakpoints), and the divider's
counter starts with both flops at 0 by `.ic`. Both settings then ran at ff to their end and
locked (`make loop` through `signoff sim`, schematic, branch `loop`, commit 3fdbe8d, 18 lock
cycles and the step run):

| setting | locked (settle cycles) | DJ | spur | power | step error | first-cycle correction, difference | CPU | wall |
|---|---|---|---|---|---|---|---|---|
| N = 12, 250 MHz | yes (3) | 2.47 ps | -44.4 dBc | 2.009 mW | 4.63% | 0.039 | 935 s | 8.3 min |
| N = 16, 281.25 MHz | yes (1) | 3.29 ps | -37.4 dBc | 2.136 mW | 8.06% | 0.016 | 877 s | 7.8 min |

With the bench's 22 lock cycles (commit 386e18b) N = 12 gave 1.86 ps and -44.8 dBc, and
281.25 MHz 3.27 ps and -37.6 dBc, the other figures as above (1061 s and 994 s of CPU, 9.3 and
8.8 min). At N = 12 the divider counted 13 `outp` edges in the start cycle and 12 in every
cycle after it.
