"""The benches' reference clock as a behavioural source line, held low before its first edge."""

# width of the tanh gate that opens the clock, far shorter than half a low phase
GATE_WIDTH = 20e-12


def gated_line(clock, name, node, vdd):
    """A B-source line for a sources.Clock, held at 0 until half its low phase before the first
    rising edge by a smooth gate, so that no earlier edge reaches the circuit and the source has
    no breakpoint."""
    gate = clock.first_rise - (1 - clock.duty) * clock.period / 2
    return (f"b{name} {node} 0 v=0.5*(1+tanh((time{-gate:+.12e})/{GATE_WIDTH:.6e}))"
            f"*({clock.expression(vdd)})")
