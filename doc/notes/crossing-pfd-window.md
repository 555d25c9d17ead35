# pfd: phase_ok window at the crossings

## With the arbiter window

`python3 benches/crossings.py --bench pfd`, each case through `signoff sim` of the `pfd` bench,
schematic, commit ecab4c7 (4.2 CPU-minutes). `pfd_ok` reads 1 and both window edges lie within 20 to
30 ps in all four cases:

| case | late edge | early edge | +/-20 ps, cold | +/-30 ps, cold | reset pulse | CPU |
|---|---|---|---|---|---|---|
| ss, 0.665 V, -40 C | 28.1 ps | 28.1 ps | 1 | 0 | 22.0 ps | 53 s |
| ff, 0.665 V, 125 C | 21.9 ps | 21.9 ps | 1 | 0 | 18.2 ps | 76 s |
| ss, 125 C, R and C x0.85 | 21.9 ps | 20.6 ps | 1 | 0 | 27.1 ps | 60 s |
| ff, -40 C, R and C x1.15 | 29.4 ps | 29.4 ps | 1 | 0 | 14.4 ps | 61 s |

The window is the resistor difference times the off device's capacitance (note pfd: phase_ok
window), so the crossed passives move it by their 15% and the temperature crossings by what the
device capacitance and the corner's resistors give. The edges of the passive crossings lie 0.6 ps
inside the range, at the halvings' resolution of 1.25 ps.

## The earlier window

The window was the difference of an RC delay and a chain of five rvt inverters and left 20 to
30 ps in every case (`make crossings`, schematic, before commit 7c3cdee): beyond 30 ps at ss and
-40 C, beyond 40 ps at ff with R and C x1.15, under 20 ps at ff, 125 C and 0.665 V and at ss with
R and C x0.85. The ideal RC scales with `rscale` times `cscale` and not with the devices, and the
chain and the flop scale with the devices, temperature and supply, so the crossed passives and the
temperature crossings moved the two delays apart. The pump charge kept the sign of the error in
every case.
