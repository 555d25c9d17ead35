# charge_pump: a 50 uA dummy buffer source on the landed pump, not landed

## Cause

With injection on, both steered sources idle on the dummy node, and the buffer's output sink has
to carry UP minus DN plus its own source (design review C3 and K2). At the window top the UP
sources lose headroom, so DN runs ahead of UP; where DN minus UP exceeds the 20 uA source, the
sink turns off and the dummy node leaves `vctrl`. On the landed design (working tree after commit
b9bb373, `model` bench at ss through `signoff sim`, schematic) the least sink current over 20 seeds
at the window ends is 0.01 uA, and the dummy node error reaches 156.5 mV at the window ends,
144.0 mV near the window top and 199.9 mV near the top at -40 C.

## Attempt

`Nbuf_src` from 8 to 20 fins (five 10 uA units, 50 uA), the rest of the pump unchanged, as the
source of the earlier attempt of commit 44b62bf, which also had series mirrors. `model` bench
through `signoff sim` at each corner on a copy of the working tree after commit b9bb373,
schematic:

| figure, worst of 20 seeds | tt | ss | ff |
|---|---|---|---|
| least sink current at the window ends (uA) | 1.98 | 0.05 | 0.00 |
| seeds whose sink is under 1 uA at 0.45 V | none | 112, 117, 119 | 117, 119 |
| dummy node error at the window ends (mV) | 98.86 | 138.45 | 56.68 |
| dummy node error near the window top (mV) | 27.40 | 28.31 | 66.82 |
| the same at -40 C (mV) | 27.03 | 26.62 | 66.82 |
| pump offset, injection off / on (ps) | 6.93 / 5.87 | 9.10 / 10.92 | 6.80 / 5.09 |
| `dj_mismatch` (ps) | 4.762 | 5.132 | 4.230 |

The larger source takes the error near the window top at ss from 144 to 28 mV, but it does not
close C3: at ss and ff the seeds whose UP is weakest still take DN minus UP past 50 uA at 0.45 V,
and at the window bottom the error stays near 100 mV, where the sink needs more gate drive than
the buffer's output reaches. The pump offset and `dj_mismatch` do not move, since the dummy node
is not in the dc currents the offset is taken from. The change was not carried to the loop bench
and not landed: what it leaves open is the UP/DN difference itself, which the plan's DN trim
removes (note charge_pump: DN trim from the dummy node), and `review_dummy_buffer` and
`review_buffer_headroom` stay pending with these figures as their third attempt.
