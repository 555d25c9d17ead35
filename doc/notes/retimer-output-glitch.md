# Retimer: output glitch of the nine-transistor TSPC flop

The first retimer was the plain nine-transistor TSPC flop (p-latch input stage, precharged n stage,
clocked output stage) with an output inverter. Holding d low at 4 GHz, tt, with q loading a kit INVx1
input and 1 fF, q rose to 0.29 V on every rising clock edge (the inner output node dipped to 0.07 V).

Cause: the middle node is precharged high while the clock is low. At the rising edge it must fall
when the stored value is to stay the same, and until it has fallen the output stage, now clocked on,
pulls the output the wrong way. A flop that toggles every cycle never meets this case, but the
retimer holds its output for 11 or 15 cycles of every 12 or 16, and its q sets the edge latch.

Fix: the retimer and the divide-by-3/4 flops are twelve-transistor master-slave TSPC flops (p-latch
then n-latch, three devices per stage), whose middle nodes only move when the data did. The two
divide-by-2 stages keep the nine-transistor flop, since a toggle never holds its output. The
divider bench checks the retimed q edge count, which a glitch would break.
