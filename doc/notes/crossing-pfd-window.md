# pfd: phase_ok window at the crossings

The phase detector's `phase_ok` window, which must lie between 20 and 30 ps, leaves that range at
every crossing, so `pfd_ok` reads 0 in all four cases (`make crossings`, schematic). The pump charge
keeps the sign of the error at 5, 20, 40 and 200 ps either way in every case, and the width
difference follows the skew within 4 ps.

| case | run | +/-20 ps, cold | +/-30 ps, cold | +/-20 ps, locked | +/-40 ps, locked |
|---|---|---|---|---|---|
| ss, 0.665 V, -40 C | `signoff sim` | 1 | **1** | 1 | 0 |
| ff, 0.665 V, 125 C | `signoff sim` | **0** | 0 | **0** | 0 |
| ss, 125 C, R and C x0.85 | ngspice on signoff's ss deck | **0** | 0 | **0** | 0 |
| ff, -40 C, R and C x1.15 | ngspice on signoff's ff deck | 1 | **1** | 1 | **1** |

Each entry is `phase_ok` after the case, from a cold start or from the samplers preset to a
locked cycle, and the bold ones are wrong. The window is beyond 30 ps at ss and cold, beyond
40 ps with fast devices and slow passives, and under 20 ps in the other two cases. The bench
halves 20 to 30 ps for each edge, so its printed edges of 29.4 and 20.6 ps only say that the edge
lies outside that range.

A window edge is the RC path's delay less the inverter chain's delay and the flop's setup time.
The ideal RC scales with rscale times cscale and not with the devices, and the chain and the flop
scale with the devices, temperature and supply. The design balances the two over the three
corners, where the passives spread with the devices (24.4 to 26.9 ps). Crossed passives move the
RC delay against the chain by a factor of about 1.8, and the temperature crossings move the chain
alone, so the window leaves its range on both sides.

## Fix

A redesign took the window from a resistor and the overlap capacitance of an off device, in two
matched paths read by an arbiter, so that the devices' delays cancel. At commit 03d0095
`pfd_ok` read 1 and both edges lay within 20 to 30 ps in all four cases, but the change was not
landed, since the `model` and `loop` benches at ff failed with it in the clean-clone sign-off of
commit 00dcd09 (pfd: phase_ok window). The crossing stays pending.
