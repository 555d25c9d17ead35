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

The circuit was not changed. A delay of devices alone spreads further than 20 to 30 ps over the
corners (`pfd: phase_ok window`, section "Why two kinds of delay"), and the crossings show that
the difference of device and RC delays spreads further still. The proposed fix is to take the
window from a delay that the loop itself holds, such as a replica of the oscillator's stage on its
tuning current, and to run the pfd bench at the three corners and the four crossings. The bench
should also search beyond 20 and 30 ps so that it finds an edge that lies outside.
