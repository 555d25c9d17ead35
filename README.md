# tyrinjectclock

tyrinjectclock is the transmit clock of a half-rate serial-link transmitter on ASAP7: an
injection-locked clock multiplier with frequency tracking, drawn as transistors on the kit's
predictive 0.7 V FinFET models. It multiplies a 250 to 281.25 MHz reference by 16 (4.0 to 4.5 GHz)
or by 12 (3.0 to 3.375 GHz). A latch-based current-controlled oscillator with a slope-enhancement
block is injection locked once per reference cycle on one ramp node, and a charge-pump frequency
tracking loop stays closed with injection on, holding the free-running frequency where the
injection does almost no work. A 5-bit band code sets the coarse frequency.

```
 ref_in ─► ref_buffer ─┬─► pulse_gen ─────────── inj ──► ico (ramp_a only) ─► outp ─► out_buffer ─► clk_out
                       │                                   ▲            └─► outn ─► equal dummy load
                       │                      band_dac ────┤ itune ◄── band[4:0]
                       │                      vtoi ◄── loop_filter ◄── charge_pump ◄── pfd ◄── ref_edge
                       │                                                                 ▲
                       │                              div_edge ◄── edge_latch ◄── retimer ◄── divider ◄── outp
                       ├─► pulse_gen (replica) ─► edge_latch ─► replica_load ─► retimer copy ─► edge_latch ─► ref_edge
                       └─► control logic (not built yet)
```

RESULTS

## Set-up on a fresh machine

```
bash .ci/run            # installs what the project uses, runs the tests and the whole sign-off
python3 -m pytest -q tests   # the tests alone
```

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), and
ngspice with the ASAP7 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff run signoff/tyrinjectclock.toml` is signed off; `SIGNOFF OPEN` means that every failing
item stands in `signoff/pending`, which lists each row not yet met with its figure and reason and
each part not yet built.

## Layout of the repository

| path | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and the top level `tyrinjectclock` that only wires them |
| `benches/` | ngspice decks and command benches (Python) that signoff runs, and bench-only cells |
| `tyrinjectclock/` | measurement code (edges, periods, TIE, deterministic jitter, reference spur) and the ngspice runner of the command benches |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | the design review table, the control logic's rules, and one note a design failure |

## Make targets

| target | what it runs |
|---|---|
| `make test` | the measurement tests |
| `make signoff` | `signoff run` on the whole configuration |
| `make loop CORNER=tt` | the whole transistor loop from the preset start, 60 reference cycles (`CYCLES=` sets the count) |
| `make loop-ci CORNER=tt` | the `loop` bench as CI runs it |
| `make osc`, `inj`, `pfd`, `divider`, `pulse`, `buffer`, `duty` | one bench at `CORNER` through `signoff sim` |

The specification's targets `make model`, `make noise`, `make wireload` and `make datasheet` do not
exist yet; they stand in `signoff/pending`.

## Corners

| corner | process | vdd | temperature | rscale, cscale | wire load a net |
|---|---|---|---|---|---|
| tt | tt | 0.700 V | 25 C | 1.00 | 0.150 fF |
| ss | ss | 0.665 V | 125 C | 1.15 | 0.1725 fF |
| ff | ff | 0.735 V | -40 C | 0.85 | 0.1275 fF |

The oscillator rows are also held at -40 C and 125 C at every corner. Every device carries its
junction areas, since the kit's models give no junction capacitance without them
(`doc/notes/junction-capacitance.md`).
