"""Clock sources without breakpoints: a squared sine whose phase moves smoothly for each step.

A piecewise-linear or pulse source puts a breakpoint on every corner of its waveform, and ngspice
restarts its integration there with a backward-Euler step. In the whole-loop decks such restarts
on the reference edges ended runs on a time step too small, so the decks drive their clocks from
this behavioural source, squared by the bench's own driver.
"""

import dataclasses
import math

import numpy as np

# tanh argument between the 10% and 90% points
EDGE_SPAN = 2 * math.atanh(0.8)
# width of a phase step against the period; the step is centred a quarter period before its
# rising edge, where the squared sine is flat at either rail
STEP_WIDTH = 1 / 40
# width of the tanh gate that holds a gated clock low before its first edge, far shorter than
# half a low phase
GATE_WIDTH = 20e-12


@dataclasses.dataclass(frozen=True)
class Clock:
    frequency: float
    first_rise: float
    duty: float = 0.5
    edge: float = 30e-12
    steps: tuple = ()

    def __post_init__(self):
        if not self.frequency > 0 or not math.isfinite(self.frequency):
            raise ValueError(f"frequency {self.frequency!r} must be positive")
        if not 0.1 <= self.duty <= 0.9:
            raise ValueError(f"duty {self.duty!r} must lie between 0.1 and 0.9")
        if not 0 < self.edge < 0.1 / self.frequency:
            raise ValueError(f"edge {self.edge!r} must be positive and under a tenth of a period")
        last = -1
        for index, shift in self.steps:
            if int(index) != index or index <= last or index < 1:
                raise ValueError(f"step edges {[s[0] for s in self.steps]} must rise from 1 on")
            if abs(shift) > 0.2 / self.frequency:
                raise ValueError(f"step {shift!r} over a fifth of a period")
            last = index

    @property
    def period(self):
        return 1 / self.frequency

    @property
    def level(self):
        """Sine level at which the squared wave crosses its middle."""
        return math.sin(math.pi * (0.5 - self.duty))

    @property
    def gain(self):
        slope = 2 * math.pi * self.frequency * math.sqrt(1 - self.level ** 2)
        return EDGE_SPAN / (self.edge * slope)

    def _step_centre(self, index):
        return self.first_rise + index * self.period - self.period / 4

    def rising_edges(self, count):
        """The first count rising middle crossings."""
        edges = self.first_rise + self.period * np.arange(count)
        for index, shift in self.steps:
            edges[index:] += shift
        return edges

    def phase(self, time):
        time = np.asarray(time, dtype=float)
        angle = 2 * math.pi * self.frequency * (time - self.first_rise) + math.asin(self.level)
        width = STEP_WIDTH * self.period
        for index, shift in self.steps:
            angle = angle - math.pi * self.frequency * shift * (
                1 + np.tanh((time - self._step_centre(index)) / width))
        return angle

    def value(self, time, vdd):
        return vdd / 2 * (1 + np.tanh(self.gain * (np.sin(self.phase(time)) - self.level)))

    def expression(self, vdd):
        """The same waveform as an ngspice B-source expression of time."""
        width = STEP_WIDTH * self.period
        angle = (f"{2 * math.pi * self.frequency:.12e}*(time{-self.first_rise:+.12e})"
                 f"{math.asin(self.level):+.12e}")
        for index, shift in self.steps:
            angle += (f"{-math.pi * self.frequency * shift:+.12e}"
                      f"*(1+tanh((time{-self._step_centre(index):+.12e})/{width:.12e}))")
        return (f"{vdd / 2:.6g}*(1+tanh({self.gain:.9e}*(sin({angle}){-self.level:+.12e})))")

    def source(self, name, node, vdd):
        """A B-source line driving node between 0 and vdd volts."""
        return f"b{name} {node} 0 v={self.expression(vdd)}"

    def gated_source(self, name, node, vdd):
        """A B-source line like source, held at 0 until half its low phase before the first
        rising edge by a smooth gate, so that no earlier edge reaches the circuit and the source
        has no breakpoint."""
        gate = self.first_rise - (1 - self.duty) * self.period / 2
        return (f"b{name} {node} 0 v=0.5*(1+tanh((time{-gate:+.12e})/{GATE_WIDTH:.6e}))"
                f"*({self.expression(vdd)})")


@dataclasses.dataclass(frozen=True)
class Edges:
    """Single edges at given middle crossings, alternately rising and falling from the first
    level, each a tanh of time with edge from 10 to 90%.

    after names a deck parameter added to every time, so that alterparam can move the edges
    between the runs of one deck.
    """

    times: tuple
    edge: float = 32e-12
    high: bool = False
    after: str = ""

    def __post_init__(self):
        if not self.times:
            raise ValueError("no edge times")
        times = [float(time) for time in self.times]
        if not all(math.isfinite(time) for time in times):
            raise ValueError(f"edge times {self.times!r} must be finite")
        if not 0 < self.edge < 1e-9:
            raise ValueError(f"edge {self.edge!r} must lie between 0 and 1 ns")
        # closer edges would not reach the rails between them
        if any(later - earlier < 2 * self.edge for earlier, later in zip(times, times[1:])):
            raise ValueError(f"edge times {self.times!r} must rise by at least twice the edge")
        if self.after and not self.after.isidentifier():
            raise ValueError(f"parameter name {self.after!r} is not a name")

    @property
    def width(self):
        return self.edge / EDGE_SPAN

    def _signs(self):
        first = -1 if self.high else 1
        return [first * (-1) ** index for index in range(len(self.times))]

    def value(self, time, vdd, after=0.0):
        time = np.asarray(time, dtype=float)
        wave = np.full(time.shape, vdd if self.high else 0.0)
        for sign, at in zip(self._signs(), self.times):
            wave = wave + sign * vdd / 2 * (1 + np.tanh((time - at - after) / self.width))
        return wave

    def expression(self, vdd):
        """The same waveform as an ngspice B-source expression of time."""
        shift = f"-{{{self.after}}}" if self.after else ""
        terms = [f"{vdd if self.high else 0:.6g}"]
        for sign, at in zip(self._signs(), self.times):
            terms.append(f"{sign * vdd / 2:+.6g}*(1+tanh((time{-float(at):+.12e}{shift})"
                         f"/{self.width:.12e}))")
        return "".join(terms)

    def source(self, name, node, vdd):
        """A B-source line driving node between 0 and vdd volts."""
        return f"b{name} {node} 0 v={self.expression(vdd)}"
