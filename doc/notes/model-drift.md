# Model: the fine range does not cover the temperature drift

The band search keeps the code whose mid-window frequency is nearest the target, so that the
tracking loop can follow temperature after lock (design review S4). The `model` bench checks this
at tt, N = 16 and 250 MHz. It fits the oscillator law at -40 C and at 125 C to codes 8, 11 and 14
(fit residual 0.016% at both ends), picks the code at one end as the search would, and locks the
model with that code and the tuning of the other end.

| code picked at | code | fine range left at the other end | model at the other end |
|---|---|---|---|
| -40 C | 11 | -47.9% (the oscillator is faster at 125 C, so the loop must tune down) | no lock, `vctrl` at 0 V |
| 125 C | 9 | -41.0% (slower at -40 C, the loop must tune up) | no lock, `vctrl` at the supply |

A negative share means the target lies beyond the end of the window by that share of the fine
range. The oscillator at a fixed code moves by about two codes between the ends of the
temperature range, while the window (0.20 to 0.45 V) spans about 2.5 codes, so a code picked in
the middle of the window keeps about 1.25 codes either way. The run was the `model` bench through
`signoff sim` at tt (schematic block runs, model loops, blocks other than the tuning chain at
25 C). No fix has been made: either the fine range grows to cover the drift with margin, or the
logic searches again when `vctrl` nears a window end, and that choice is open.
