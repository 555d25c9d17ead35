"""The tracking loop's settled point from two runs either side of it, the injection's delay read
from the oscillator's own edges, and step responses taken against a run's own drift."""

import numpy as np


def _finite(values, least, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least or not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: need at least {least} finite values, got {values.tolist()}")
    return values


def drift(samples):
    """Straight-line slope per cycle and mean of a voltage sampled once a reference cycle."""
    samples = _finite(samples, 3, "drift")
    slope = np.polyfit(np.arange(samples.size), samples, 1)[0]
    return float(slope), float(samples.mean())


def settled_point(first, second):
    """Settled voltage and per-cycle pole of a first-order loop from two runs, each given as
    (voltage, drift per cycle).

    Both drifts follow k (v - v_settled), so the two runs give k and v_settled, and the pole is
    1 + k. A drift that does not fall towards one point is an error.
    """
    (v1, r1), (v2, r2) = (tuple(float(x) for x in run) for run in (first, second))
    if not all(np.isfinite((v1, r1, v2, r2))):
        raise ValueError(f"settled point: runs {first} and {second} are not finite")
    if v1 == v2:
        raise ValueError(f"settled point: both runs at {v1} V")
    k = (r2 - r1) / (v2 - v1)
    if not -1 < k < 0:
        raise ValueError(f"settled point: the drifts {r1:.3e} at {v1:.5f} V and {r2:.3e} at "
                         f"{v2:.5f} V give a pole of {1 + k:.4f}, not a settling loop")
    return v1 - r1 / k, 1 + k


def at_point(first, second, where):
    """The figure of two runs, each (voltage, figure), taken on the straight line between them at
    the voltage where."""
    (v1, y1), (v2, y2) = first, second
    if v1 == v2:
        raise ValueError(f"at point: both runs at {v1} V")
    return float(y1 + (y2 - y1) * (where - v1) / (v2 - v1))


def injected_delays(rises, falls, pulses, start, stop):
    """t_phi and D of the injection pulse in the reference cycle from start to stop.

    t_phi is the pulse's rise minus the oscillator's rise nearest it, which starts the injected
    ramp. D is the half period from that rise to the next fall, less the median of the same half
    periods of the other rises in the cycle.
    """
    rises, falls, pulses = (np.asarray(values, dtype=float) for values in (rises, falls, pulses))
    pulse = pulses[(pulses >= start) & (pulses < stop)]
    inside = rises[(rises >= start) & (rises < stop)]
    if len(pulse) != 1 or len(inside) < 4:
        raise ValueError(f"injected delays: {len(pulse)} pulses and {len(inside)} rises in the "
                         f"cycle from {start:.4e} s")
    edge = inside[np.argmin(np.abs(inside - pulse[0]))]
    inside = inside[inside < falls.max()] if len(falls) else inside[:0]
    if edge not in inside or len(inside) < 4:
        raise ValueError(f"injected delays: no fall after the injected rise at {edge:.4e} s or "
                         f"too few whole half periods")
    halves = np.array([falls[falls > rise][0] - rise for rise in inside])
    injected = inside == edge
    return float(pulse[0] - edge), float(halves[injected][0] - np.median(halves[~injected]))


def slope(tphi, delay):
    """Slope of D against t_phi through two points, each run's mean."""
    (t1, t2), (d1, d2) = tphi, delay
    if abs(t2 - t1) < 0.2e-12:
        raise ValueError(f"slope: t_phi {t1:.3e} and {t2:.3e} s are too close for a slope")
    return float((d2 - d1) / (t2 - t1))


def response(errors, at, fit):
    """Detector errors from index at on, against the straight line through the fit cycles before
    at, so that a run's own drift is taken off its response to a step at at."""
    errors = _finite(errors, at + 1, "response")
    if not 2 <= fit <= at:
        raise ValueError(f"response: {fit} cycles before index {at}")
    before = np.arange(at - fit, at)
    line = np.polyfit(before, errors[before], 1)
    return errors[at:] - np.polyval(line, np.arange(at, errors.size))


def first_cycle_correction(errors, at, fit):
    """1 - e1/e0 of the step at index at, both errors against the run's own drift."""
    values = response(errors, at, fit)
    if values.size < 2 or values[0] == 0:
        raise ValueError(f"first-cycle correction: response {values.tolist()}")
    return float(1 - values[1] / values[0])
