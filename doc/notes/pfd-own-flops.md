# pfd: own flip-flops instead of kit cells

The first pfd used kit DFFASRHQNx1 flops for UP and DN and kit DFFHQNx1 flops for the phase_ok
sampler. In the whole loop their extracted parasitic netlists, together with the default current
tolerance, cost about 20 Newton iterations a time step. The pfd is now built from its own devices:
two edge-set latches (a set stack open for a short window after the input's rising edge, a weak
keeper, and a reset pmos) with a NAND and two inverters as reset delay. The phase_ok sampler uses
three static transmission-gate master-slave flops. The rest of the cost came from the current
tolerance (doc/notes/loop-simulation-time.md).

A window made only of inverter delays scales by 1.5x at ss and 0.7x at ff, so no size passes +/-20 ps
and fails +/-40 ps at all three corners. Each sample puts an RC delay (ideal R and C, which scale
by 1.32x at ss and 0.72x at ff) on one input and an inverter chain on the other, and the two samples
are the same circuit with the reference and divided edges swapped. A form with arbiters between
two resistor paths was tried and not landed at first. It is the landed form since commit 7c3cdee
(pfd: phase_ok window).

The edge latch driven by a kit INVx1 misses 6 ps and 9 ps set pulses at ss and catches 12 ps, so the
pfd bench uses 12 ps pulses.

Into the current-steering pump, the twin outputs `up` and `dnb` came through their own paths from the
latch nodes and switched about 6 ps before `upb` and `dn`. At the start of UP the dummy switch opened
before the pump switch closed, so the source node charged up and its charge went into `vctrl`: +0.36 fC
at zero error at tt, of which only about 0.15 fC was width mismatch. `up` is now an inverter on `upb`
and `dnb` an inverter on `dn`, so each pump switch closes before its dummy opens; the dn driver is
6 nmos / 10 pmos fins. With the pump and loop filter as load (bench `pfd`), the net charge at zero error
is +0.04 fC at tt, -0.08 fC at ss and +0.10 fC at ff (about 1, -2 and 2.5 ps of phase), and UP minus DN
width is 1.2, -1.8 and 3.2 ps. The bench presets the edge latches and the detector latches cleared with
`.ic`, since the operating point could start them set.

The reset's two delay inverters, the dn driver and its transmission gate, and the three sampler
flops have since been replaced (notes pfd: short reset pulse and pfd: phase_ok window).
