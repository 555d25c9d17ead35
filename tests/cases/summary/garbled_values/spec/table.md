| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| deterministic jitter, peak to peak, at 4.0 GHz in lock (transistors, loop run) | at most 5 | 2.342 | ps | tt | 2.342 | 2.342 | met on the schematic |
| reference spur, stretch goal | at most -35 | -40.25 | dBc | tt | -40.25 | -40.25 | met on the schematic (stretch) |
| closed loop reaches and holds lock from preset codes with a 60 ps phase error (the transistor run, or where that would exceed 30 minutes the specification's two-run substitute, each figure naming its run) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| difference of the first-cycle correction 1 - e1/e0 between the whole transistor loop and the model at a 4 ps reference step, about half the injection pulse, taken once the 20 ps step has settled, so that the pulse stays on the slope of D(t_phi) at the lock point; the model's tracking-loop share comes from the filter and pump that the same bench measures (model and transistors, loop bench) | at most 0.05 | 0.0312 |  | tt | 0.0312 | 0.0312 | met on the schematic |
