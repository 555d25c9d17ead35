# pulse bench: no operating point at ss and -40 C

At ss, 0.665 V and -40 C the pulse deck stops before its transient. Dynamic gmin stepping, true
gmin stepping and source stepping all fail, every node of the first reference inverter reads nan,
and the run prints no figure (`make crossings`, `signoff sim` of the `pulse` bench, schematic).
The same deck rerun by ngspice outside signoff with `.option gminsteps=0`, with `noopiter`, or with
both `noopiter` and `gmin=1e-10` failed in the same way. The deck holds pulse_gen, edge_latch,
pulse_latch and replica_load, so none of the four is shown at this crossing.

Started from zero with `uic`, again outside signoff, the deck ran to its end and the blocks
behaved as at the corners: pulse width 15.6 ps, off-cycle peak 0.01 mV, replica pulse 15.9 ps,
replica set-to-q 8.7 ps and latch swing 100%. The figures timed from the first edges are void in
that run, since the start from zero adds an edge.

The circuit was not changed. The proposed fix is in the bench: preset the latch and flop nodes
with `.ic`, as the pfd deck does, so that the operating point starts from one stored state, and
then judge the four blocks at -40 C from a whole run.
