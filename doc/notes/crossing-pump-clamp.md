# charge pump bench: clamp transient stops at ss and -40 C

At ss, 0.665 V and -40 C the charge pump deck's DC sweep runs and its clamp transient stops at
400.19 ns with a time step of 1.25e-22 s at `icpc`, the bias input of the clamped copy
(`make crossings`, `signoff sim` of the `pump` bench, schematic). The DC figures hold: up and down
currents within 7.4% of each other without the injection step and 8.9% with it, and 5.0 nA of
leakage. The low clamp reaches 0.205 V in 296.8 ns. The high and middle clamp times and the
middle error are not measured, so charge_pump and loop_filter are not shown at this crossing.

The stop comes 90 ps after `hold_low` falls, as `run` rises and the pass gates connect the source
gates to the mirrors. `gate_up`, held at vdd while the pump was held, then shares its charge with
`icp`, which moves from 0.281 to 0.298 V, and `gate_dn` rises from 0 to 0.146 V (the same deck
run by ngspice outside signoff, with those nodes written out). The same deck with gear integration
or a 0.1 ns step limit stopped at the same time point.

The circuit was not changed. The proposed next step is a short run across the release with a
step limit of 1 ps, to tell a solver stop from a fault of the circuit. If the circuit is at fault,
the source gates' off state should park them nearer the mirror levels than the rails, so that the
release does not pull on the bias node.
