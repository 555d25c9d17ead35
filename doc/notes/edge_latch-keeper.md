# edge_latch: keeper against short set pulses

The first cut hung the set stack, the clear stack, the keeper and the output inverter on one node.
The clear (2-fin pmos stack against a 1-fin keeper) did not flip it inside its window, and at ff
a 6.6 ps set pulse ended before the loaded node crossed, so q never rose. The set path now goes
through two fast inverters into a 6-fin stack on a lightly loaded node; the keeper's nmos completes
the set, its pmos is 40 nm so the set overrides it, and the clear uses a 4-fin stack with a wide
40 nm window. With a pulse and a full edge of similar slope the set-to-q delay differs by 0.8 ps
at tt (benches/pulse.sp).
