# noise: the tuning current's white noise set the random jitter

## Cause

The `noise` bench at tt (schematic, model parameters measured in the same run, code 11 at
3.999 GHz) estimated 10.08 ps rms from 10 kHz to 100 MHz, over the 4 ps limit. The oscillator
core (ramps, latch, slope-enhancement block) gave 1.88 ps and the tuning current 98% of the
free-running phase noise at 1 MHz.

In lock the injection takes out the oscillator's phase noise below its bandwidth, and the shaped
spectrum weighs offsets of 20 to 60 MHz most. There the tuning current's noise is white, not
flicker. A split by device (`.noise` of the tuning chain at code 11, `vctrl` 0.302 V, shaped with
the typical model parameters) put 9.2 ps in the bias cell, 2.0 ps in the band DAC, 1.3 ps in the
V-to-I and 2.5 ps in the ico's own tuning mirror. In the bias cell the reference string
(250 k and 100 k), `Nnbias_source`, `Nset`, `Rset` and the four amplifier devices each gave 2 to
4 ps. The bias cell set `nbias` with four replicas, so every noise current in it reached the
tail multiplied by the 16 DAC units over the 4 replicas. In the DAC the 1-fin pass gates of the
gate-steered bits gave 1.3 ps, since their channel resistance sits in series with the gates of
up to 16 units.

## Fix

| cell | change | effect |
|---|---|---|
| `bias` | every part at 16 times the current: reference string 15.6 k and 6.25 k, amplifier of 64-fin inputs on 3.1 k, `Nset` and `Nnbias_source` of 64 fins, `Rset` 1.14 k, sixteen replicas of four DAC units each | relative white noise a sixteenth, mirror gain from 4 to 1/4 |
| `bias` | 5 pF on `nbias`, compensation 0.8 pF | the bias noise rolls off above about 40 MHz, and the current still settles within the start-up wait |
| `band_dac` | pass gates of 4, 4, 4, 8 and 16 fins for bits 0 to 4, wider inverters on bits 3 and 4 | a quarter or less of their thermal noise |
| `vtoi` | mid-window reference of eight DAC units into 16 k | a quarter of the noise power, four times faster start |

The bias draws about 0.45 mA more, about 0.3 mW. The slope-enhancement block, the oscillator core
and the loop are unchanged.

## Runs

| check | before | after |
|---|---|---|
| `blocks.tune`, codes 0, 8, 16, 31 at 0.20, 0.325 and 0.45 V and code 16 at four more points, tt | | every frequency within +0.04 to +0.07% |
| the same, ss | | within +0.14 to +0.26%, highest at code 0 |
| tuning current within 0.1% after `bias_en` (code 16, 300 ns run of the `bias_start` deck), tt | 74.6 ns | 38.0 ns |
| the same, ss | 94.8 ns | 50.8 ns (ff 26.9 ns) |
| `blocks.bias_start` (2%, its 100 ns deck), tt, ss and ff | | 26.3, 34.5 and 18.7 ns |

At ss the tuning current rises by about 0.3%, because the stronger bias no longer sags under the
leakage of the DAC's off pass gates at 125 C. The `noise_bias` runs of the `noise` bench on the
changed cells gave:

| corner | `rj_rms_ps` | oscillator | of it, core | of it, tuning chain | loop | injection | detector | buffer | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.40 ps | 4.18 ps | 1.83 ps | 3.75 ps | 1.37 ps | 0.19 ps | 0.17 ps | 0.01 ps | 2.8 min |
| ss | 5.95 ps | 5.74 ps | 2.57 ps | 5.13 ps | 1.55 ps | 0.26 ps | 0.21 ps | 0.02 ps | 3.0 min |
| ff | 4.51 ps | 4.08 ps | 1.47 ps | 3.81 ps | 1.90 ps | 0.10 ps | 0.18 ps | 0.01 ps | 5.5 min |

At tt and ss the model parameters came from `tests/cases/model_tt.json` and `model_ss.json`, so
the CPU time there is that of `noise.estimate` alone. At ff they were measured in the same run.

The 2.6 ps line of the plan is not reached. What is left of the tuning chain at tt is mostly the
ico's tuning mirror (`Nmirror_in`, `Nmirror_out`, 2.5 ps) and the DAC units' degeneration
resistors (1.4 ps). Both are set by the 45 uA tail current at 0.7 V: a mirror or a degenerated
source of that current has a white noise near 4kT times twice the current over its overdrive
voltage, and the headroom leaves no more overdrive. Only more tail current, with the ramp
capacitance scaled with it, lowers them, and that changes the oscillator core.
