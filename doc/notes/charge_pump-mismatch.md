# charge_pump: mirror mismatch and the dummy buffer's source

First design attempt, not landed (section Not landed). In it the pump's mirrors are series pairs
of 40 nm devices, the DN copy leg carries 40 uA, the steering switches have twice their fins and
the dummy buffer's output source gives 50 uA. The nominal currents stay at 40 uA and 160 uA with injection on, and the loop
architecture is unchanged (no servo).

## Cause

In the `model` bench of commit b06a04e (design note "Mismatch runs of the detector paths and the
charge pump") the pump offset, (I_up - I_dn)/I times the reset pulse, reached 17.2, 28.1 and
16.1 ps at tt, ss and ff against the plan's 2 ps static-offset budget. It has two parts.

The random part comes from the mirrors. The common pmos diode cancels in UP minus DN, which leaves
the 4-fin DN copy leg and the 4-fin nmos diode (5 mV of threshold sigma each) against the two
16-fin sources. UP minus DN spread by 13% (one sigma) without injection and 11% with it, at tt.

The systematic part is the slope of the currents over the window. The UP source loses headroom
at the top of the window and the DN source at the bottom, most at ss (0.665 V, 125 C). With
injection on at ss, UP fell from 143 uA mid-window to 122 uA at 0.45 V, about 22% under DN (a
scratch run of the bench's pump deck on commit b139864, described below).

The dummy buffer (design review C3) sources a fixed 20 uA and sinks the rest. With injection on,
DN minus UP at a window end exceeded 20 uA for 9 of 20 seeds at tt and 18 at ss, and for the
nominal copy at ss, so the sink ran out and the dummy node left `vctrl`.

## Change

| device | before | after | reason |
|---|---|---|---|
| pmos diode (`Npdiode_a`, `_b`) | 4 fins | two of 16 fins in series | lower sigma, one 80 nm device |
| DN copy leg (`Npleg_a`, `_b`) | 4 fins, 10 uA | two of 64 fins, 40 uA | DN copies 1:1 at the density of the sources |
| nmos diode (`Nndiode_a`, `_b`) | 4 fins, 10 uA | two of 64 fins, 40 uA | as the copy leg |
| sources (`Nsrc_up`, `_dn`) | 16 fins | two of 64 fins | same ratio to the diode |
| step sources (`Nsrc_ups`, `_dns`) | 48 fins | two of 192 fins | same ratio to the diode |
| steering switches, UP / DN | 8 and 16 / 6 and 12 fins | 16 and 32 / 12 and 24 fins | headroom for the stacked sources |
| buffer tail (`Nbuf_tail_a`, `_b`) | 4 fins | two of 16 fins | stacked as the diode |
| buffer source (`Nbuf_src_a`, `_b`) | 8 fins, 20 uA | two of 80 fins, 50 uA | covers DN minus UP with injection on |
| buffer sink (`Nbuf_out`) | 4 fins | 8 fins | keeps the sink near the load's density |

Every mirror device runs at 0.63 uA a fin in an 80 nm stack, half the density per unit W/L of
the old 40 nm devices, which keeps the pairs' saturation voltage low enough for the window
ends (currents below). The copy
leg and the buffer source add 60 uA of supply current. On the attempt's
branch the fault patch `tests/faults/pump_up_halved.patch` halved the fins of its four UP source
devices.

The sizing was chosen from scratch runs of `blocks.pump_mismatch` alone (the `model` bench's pump
deck, 20 seeds, 10 uA bench bias) at tt and ss. Series pairs of 4 fins halved the sigma but kept
the systematic slope. Pairs of 16 fins with a 10 uA leg gave 6% sigma, and the 40 uA leg cut that
to 3.5%. Three devices in series of 8 fins gave 2.3% at tt, but at ss UP with injection on fell
to 120 uA at the window top. Wider steering switches took the mean error over the seeds at the ss
window top from -14.7% to -8.3% with injection on.

## Results

Before: `model` bench through `signoff sim` at each corner, commit b06a04e. After: the same bench
at each corner on commit 44b62bf (`signoff sim signoff/tyrinjectclock.toml model --corner X`).
Schematic throughout. Lock points, jitter and foot distances are model figures.

| figure | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| pump offset, worst seed and point, injection off (ps) | 17.2 / 5.14 | 23.4 / 7.63 | 16.1 / 4.33 |
| pump offset, worst seed and point, injection on (ps) | 14.6 / 4.03 | 28.1 / 7.95 | 12.1 / 3.32 |
| current left in the buffer's sink at the window ends, least seed (uA) | 0.00 / 35.17 | 0.01 / 25.36 | 0.00 / 33.71 |
| dummy node error at the window ends, worst seed (mV) | 219 / 38.8 | 157 / 59.2 | 288 / 32.8 |
| dummy node error within 25 mV of the window top, worst seed, corner temperature / -40 C (mV) | 232 / 268, 33.4 / 33.2 | 144 / 200, 34.9 / 33.7 | 313 / 313, 32.3 / 32.3 |
| deterministic jitter, nominal (ps) | 2.95 / 2.88 | 4.24 / 4.32 | 1.11 / 1.05 |
| deterministic jitter, worst seed (ps) | 5.87 / 4.10 | 6.85 / 5.47 | 3.89 / 2.27 (19 seeds) |
| distance of the lock point to the foot of D, least seed (ps) | -0.13 / 6.37 | 11.04 / 17.03 | 5.58 / 12.53 (19 seeds) |
| slope of D at the lock point, least seed | -0.003 / 0.386 | 0.236 / 0.365 | -0.152 / 0.365 (19 seeds) |
| reset pulse (ps) | 43 / 43.6 | 63 / 62.9 | not listed / 31.2 |
| CPU of the mismatch part / pump part of the bench (s) | 148.5 / 155.7, 92.4 / 105.4 | 108.9 / 130.0, 51.1 / 64.4 | 136.2 / 171.4, 71.1 / 109.4 |

The worst seed at ss is 113 (5.47 ps against 4.32 ps for the nominal copy). At ff seed 108 still
drops the replica path (design review C5), so the bench prints no jitter, foot distance or slope
over the seeds there, and the ff figures above are over the other 19 seeds. The `lock_time` row
holds at 1.93, 2.13 and 1.90 us in the same runs.

The `pump` bench at tt (`signoff sim signoff/tyrinjectclock.toml pump --corner tt`) on the design
of commit b139864 and on 44b62bf gives:

| figure at tt | before | after |
|---|---|---|
| UP, injection off, at 0.20 / 0.30 / 0.45 V (uA) | 39.64 / 39.23 / 36.99 | 40.38 / 40.19 / 39.32 |
| DN, injection off (uA) | 37.08 / 39.16 / 40.29 | 39.42 / 40.38 / 41.01 |
| UP, injection on (uA) | 156.87 / 155.12 / 145.46 | 161.09 / 160.39 / 156.86 |
| DN, injection on (uA) | 145.91 / 155.18 / 159.71 | 157.12 / 161.18 / 163.60 |
| UP minus DN over the window, most, injection off / on (%) | 8.54 / 9.34 | 4.20 / 4.21 |
| leakage, most (nA) | 5.00 | 5.03 |
| clamp to `vlow` / `vhigh` / `vmid` (ns) | 210.47 / 261.32 / 116.23 | the same |
| CPU (s) | 86 | 135 |

The currents are flatter over the window than before. In the scratch runs at ss (10 uA bench
bias) the mid-window
currents with injection on rose from 143.5 and 150.6 uA (UP, DN) to 158.6 and 161.7 uA, closer to
the nominal 160 uA, so the loop gain at ss is up by about 5 to 10%.

The `pfd` bench at tt, which carries the pump as its load, still meets `pfd_both_signs` (charge
+0.275 and -0.138 fC at a skew of +5 and -5 ps, +0.071 fC at zero skew) and gives window edges of
25.6 ps on both sides. It was not run before the change or at ss and ff.

The `loop` bench at tt on commit 44b62bf (`signoff sim signoff/tyrinjectclock.toml loop --corner
tt`, schematic, 18.9 CPU-minutes) still locks from the 58 ps early start. Before is the whole
sign-off on a clean clone of commit 0404c39 (README, section "Results").

| row at tt | before | after |
|---|---|---|
| lock from the early start | locked in 2 cycles | locked in 2 cycles |
| deterministic jitter (ps) | 2.86 | 2.73 |
| reference spur (dBc) | -39.0 | -39.15 |
| model against transistors on the 20 ps step (%) | 6.4 | 5 |
| power (mW) | 1.69 | 1.75 |

The loop bench was not run at ss or ff.

## What is left

The pump offset is three to four times smaller but still two to four times the 2 ps budget. At
ss most of it is systematic: UP with injection on is 9.0% under DN at the window top (nominal
copy), and the random part is about 2.3% (one sigma). The reset path of the detector was not
shortened, and the remaining steps are a shorter reset pulse or the servo of review C1. The
deterministic jitter under mismatch still misses the 5 ps row at ss (5.47 ps), where the nominal
copy alone gives 4.32 ps.

## Not landed

With this change and the other of the pair (the pump's series mirrors and the pulse_gen resize)
merged, the `model` bench at ff stopped in the pump's 21-copy mismatch run, which found no
operating point in the UP state with injection on (commit e682609), and the `loop` bench at ff
stopped on a time step too small at 107 ns at `xdut.xband_dac.gate0` (commit 8493d97), both
through `signoff sim` on the schematic. The cells went back to their earlier form, and the change
stays on its own branch as the first design attempt until both ff runs go through.
