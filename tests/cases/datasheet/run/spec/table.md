| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| osc fmin of the case | at most 2.8 | 2.6115 | GHz | ff temp=125 | 1.0385 | 2.6115 | met on the schematic |
| osc fmax of the case | at least 4.8 | 5.2234 | GHz | ss temp=-40 | 5.2234 | 10.829 | met on the schematic |
| dj pp of the case | at most 5 | 3.463 | ps | ss | 1.165 | 3.463 | met on the schematic |
| ref spur of the case | at most -30 | -36.35 | dBc | ss | -46.76 | -36.35 | met on the schematic |
| ref spur stretch of the case | at most -35 | -36.35 | dBc | ss | -46.76 | -36.35 | met on the schematic (stretch) |
| rj rms of the case | at most 4 | 2.7261 | ps | tt | 2.3931 | 2.7261 | met on the schematic |
| lock time of the case | at most 3 | 2.13 | us | ss | 1.902 | 2.13 | met on the schematic |
| lock typical of the case | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| step agreement of the case | at most 20 | 7.18 | % | ss | 2.58 | 7.18 | met on the schematic |
| duty low of the case | at least 46 | 49.966 | % | ss | 49.966 | 49.966 | met on the schematic |
| duty high of the case | at most 54 | 50.897 | % | ss | 50.897 | 50.897 | met on the schematic |
| power of the case | at most 7 | 1.6985 | mW | tt | 1.6985 | 1.6985 | met on the schematic |
| first cycle correction diff of the case | at most 0.05 | 0.1018 |  | ff | 0.0461 | 0.1018 | missed on the schematic |
