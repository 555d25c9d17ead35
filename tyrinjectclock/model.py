"""Sampled z-domain model of the injection-locked clock multiplier, one reference cycle a step.

Every time is referred to the phase detector: an oscillator edge is counted at the time its
divided copy would reach the detector, so a divided edge at the reference edge is zero error and
the injection pulse lands detector_zero_tphi_s after the reference edge of the same cycle.
"""

import copy
import dataclasses
import functools
import json
import math
import pathlib

import numpy as np
from scipy import interpolate, linalg, optimize

SECTIONS = ("tuning", "injection", "detector", "pump", "filter", "window", "bias")


class ParameterError(ValueError):
    pass


@dataclasses.dataclass
class Parameters:
    generated_by: str
    corner: str

    # oscillator: f = 1 / (2 (charge_time / I + latch_delay)), I in band LSB units
    charge_time_s: float
    latch_delay_s: float
    offset_lsb: float
    tuning_v: list
    tuning_lsb: list
    tuning_residual_pct: float

    # injection characteristic, measured at injection_period_s
    injection_tphi_s: list
    injection_delay_s: list
    injection_period_s: float
    pulse_width_s: float

    # detector
    detector_zero_tphi_s: float
    phase_ok_early_s: float
    phase_ok_late_s: float
    reset_pulse_s: float

    # charge pump, currents at pump_v
    pump_v: list
    pump_up_a: list
    pump_dn_a: list
    pump_up_inj_a: list
    pump_dn_inj_a: list

    # loop filter, clamps and window
    filter_r_ohm: float
    filter_c1_f: float
    filter_c2_f: float
    clamp_siemens: float
    window_low_v: float
    window_mid_v: float
    window_high_v: float

    # bias
    bias_start_s: float

    measured: list = dataclasses.field(default_factory=list)
    supply_v: float = 0.7

    # the detector and pump's zero-charge error in transient beyond the DC currents' mismatch
    # over the reset pulse; files written before it was measured carry none
    detector_offset_s: float = 0.0

    def save(self, path):
        data = dataclasses.asdict(self)
        text = json.dumps({"generated_by": data.pop("generated_by"), **data}, indent=1)
        pathlib.Path(path).write_text(text + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(pathlib.Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ParameterError(f"{path}: {error}") from None
        if not isinstance(data, dict) or next(iter(data), None) != "generated_by":
            raise ParameterError(f"{path}: the first key must be generated_by")
        return cls.from_dict(data, str(path))

    @classmethod
    def from_dict(cls, data, where="parameters"):
        fields = {field.name: field for field in dataclasses.fields(cls)}
        required = [name for name, field in fields.items()
                    if field.default is dataclasses.MISSING
                    and field.default_factory is dataclasses.MISSING]
        missing = [name for name in required if name not in data]
        unknown = [name for name in data if name not in fields]
        if missing or unknown:
            raise ParameterError(f"{where}: missing {missing}, unknown {unknown}")
        made = cls(**data)
        made.check(where)
        return made

    def check(self, where="parameters"):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name in ("generated_by", "corner"):
                if not isinstance(value, str):
                    raise ParameterError(f"{where}: {field.name} is not a string")
            elif field.name == "measured":
                if not isinstance(value, list):
                    raise ParameterError(f"{where}: measured is not a list")
            elif isinstance(value, list):
                if not value or not all(isinstance(x, (int, float)) and math.isfinite(x)
                                        for x in value):
                    raise ParameterError(f"{where}: {field.name} is not a list of numbers")
            elif not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{where}: {field.name} is not a number")
        pairs = (("tuning_v", "tuning_lsb"), ("injection_tphi_s", "injection_delay_s"),
                 ("pump_v", "pump_up_a"), ("pump_v", "pump_dn_a"), ("pump_v", "pump_up_inj_a"),
                 ("pump_v", "pump_dn_inj_a"))
        for first, second in pairs:
            if len(getattr(self, first)) != len(getattr(self, second)):
                raise ParameterError(f"{where}: {first} and {second} differ in length")
        for name in ("tuning_v", "injection_tphi_s", "pump_v"):
            if np.any(np.diff(getattr(self, name)) <= 0):
                raise ParameterError(f"{where}: {name} is not rising")
        positive = ("charge_time_s", "injection_period_s", "filter_r_ohm", "filter_c1_f",
                    "filter_c2_f", "reset_pulse_s", "phase_ok_early_s", "phase_ok_late_s")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ParameterError(f"{where}: {name} must be positive")

    # oscillator
    @functools.cached_property
    def _tuning(self):
        return interpolate.PchipInterpolator(self.tuning_v, self.tuning_lsb, extrapolate=False)

    @functools.cached_property
    def _injection(self):
        return interpolate.PchipInterpolator(self.injection_tphi_s, self.injection_delay_s,
                                             extrapolate=False)

    @functools.cached_property
    def _pump(self):
        degree = min(2, len(self.pump_v) - 1)
        return [np.polynomial.Polynomial.fit(self.pump_v, values, degree)
                for values in (self.pump_up_a, self.pump_dn_a, self.pump_up_inj_a,
                               self.pump_dn_inj_a)]

    def tuning_current(self, vctrl):
        """V-to-I current in band LSB units, held at its end values outside the measured points."""
        vctrl = min(max(vctrl, self.tuning_v[0]), self.tuning_v[-1])
        return float(self._tuning(vctrl))

    def half_period(self, band, vctrl):
        current = self.offset_lsb + band + self.tuning_current(vctrl)
        return self.charge_time_s / max(current, 1e-6) + self.latch_delay_s

    def frequency(self, band, vctrl):
        return 1.0 / (2.0 * self.half_period(band, vctrl))

    def fine_gain(self, band, vctrl, dv=1e-3):
        return (self.frequency(band, vctrl + dv) - self.frequency(band, vctrl - dv)) / (2 * dv)

    def vctrl_for(self, band, frequency):
        """vctrl that gives frequency at band, or None outside the fine range."""
        low, high = self.tuning_v[0], self.tuning_v[-1]
        gap = lambda v: self.frequency(band, v) - frequency
        if gap(low) > 0 or gap(high) < 0:
            return None
        return optimize.brentq(gap, low, high, xtol=1e-7)

    # injection
    def injection_delay(self, tphi, half_period):
        """D(t_phi) at the oscillator's present half period.

        The rising part of D is charge taken off ramp_a, so its delay and its time axis after the
        ramp start scale with the ramp time; the foot before the ramp start stays as measured.
        """
        measured = self.injection_period_s / 2 - self.latch_delay_s
        scale = max(half_period - self.latch_delay_s, 1e-15) / max(measured, 1e-15)
        axis = tphi if tphi <= 0 else tphi / scale
        table_t, table_d = self.injection_tphi_s, self.injection_delay_s
        if axis < table_t[0] or axis > table_t[-1]:
            return table_d[0]
        return scale * float(self._injection(axis))

    # pump
    def pump_currents(self, vctrl, inj_en):
        """UP and DN currents, a parabola through the measured points, held outside them."""
        vctrl = min(max(vctrl, self.pump_v[0]), self.pump_v[-1])
        curves = self._pump[2:] if inj_en else self._pump[:2]
        return tuple(max(float(curve(vctrl)), 0.0) for curve in curves)

    def window(self):
        return {"low": self.window_low_v, "mid": self.window_mid_v, "high": self.window_high_v}


def typical():
    """Typical-corner parameters, rounded from the model bench's block measurements at tt.

    They were set at commit 324fd27, before the present phase detector and pulse generator, so
    the phase_ok window and the reset pulse are those of the earlier detector."""
    return Parameters(
        generated_by="tyrinjectclock.model.typical (model bench block measurements at tt, "
                     "schematic, rounded)",
        corner="tt",
        charge_time_s=1.6254e-9, latch_delay_s=30.61e-12, offset_lsb=5.295,
        tuning_v=[0.15, 0.20, 0.2625, 0.325, 0.3875, 0.45, 0.50],
        tuning_lsb=[-0.214, 0.0, 0.509, 1.196, 1.917, 2.508, 2.870],
        tuning_residual_pct=0.282,
        injection_tphi_s=[t * 1e-12 for t in (-60.03, -30.01, -20.02, -16.03, -12.03, -9.06,
                                              -6.03, -3.06, -0.04, 2.93, 5.96, 14.93, 39.96,
                                              69.96, 94.99, 113.14, 129.15)],
        injection_delay_s=[d * 1e-12 for d in (0.039, 0.340, 0.351, 0.308, 1.145, 2.356, 3.732,
                                               4.904, 5.891, 6.824, 7.687, 10.096, 15.344,
                                               19.232, 13.103, 0.029, -0.025)],
        injection_period_s=249.91e-12, pulse_width_s=11.16e-12,
        detector_zero_tphi_s=-6.966e-12, phase_ok_early_s=33e-12, phase_ok_late_s=23e-12,
        reset_pulse_s=43.27e-12,
        pump_v=[0.20, 0.325, 0.45],
        pump_up_a=[42.24e-6, 41.57e-6, 39.29e-6], pump_dn_a=[39.37e-6, 42.00e-6, 42.88e-6],
        pump_up_inj_a=[166.98e-6, 164.10e-6, 154.11e-6],
        pump_dn_inj_a=[154.57e-6, 166.36e-6, 169.86e-6],
        filter_r_ohm=8.4e3, filter_c1_f=15.0e-12, filter_c2_f=0.9502e-12,
        clamp_siemens=2.722e-4, window_low_v=0.19997, window_mid_v=0.32496, window_high_v=0.44995,
        bias_start_s=26.31e-9, supply_v=0.7)


@dataclasses.dataclass
class Cycle:
    oscillator_cycles: float
    phase_ok: bool
    error_s: float
    tphi_s: float
    vctrl_v: float
    frequency_hz: float
    delay_s: float = 0.0
    slips: int = 0
    edge_s: float = float("nan")


def filter_step(parameters, state, current, conductance, target, duration):
    """Exact solution of the loop filter over duration with a constant pump current.

    state is (vctrl, vc1); conductance pulls vctrl to target (a clamp). Returns the new state
    and the integral of vctrl over the interval.
    """
    r, c1, c2 = parameters.filter_r_ohm, parameters.filter_c1_f, parameters.filter_c2_f
    matrix = np.zeros((4, 4))
    matrix[0, 0] = -(1 / r + conductance) / c2
    matrix[0, 1] = 1 / (r * c2)
    matrix[0, 3] = (current + conductance * target) / c2
    matrix[1, 0] = 1 / (r * c1)
    matrix[1, 1] = -1 / (r * c1)
    matrix[2, 0] = 1.0
    start = np.array([state[0], state[1], 0.0, 1.0])
    end = linalg.expm(matrix * duration) @ start
    return (end[0], end[1]), end[2]


class Loop:
    """Both loops, the detector and the start-up, one reference cycle a call."""

    def __init__(self, parameters, ratio16=True, f_ref=250e6, start_error=0.0, seed=1,
                 vctrl=None, bias_up=False):
        self.parameters = parameters
        self.ratio = 16 if ratio16 else 12
        self.period = 1.0 / f_ref
        self.random = np.random.default_rng(seed)
        self.time = 0.0
        self.start_error = start_error
        self.theta = None
        start = parameters.window_mid_v if vctrl is None else vctrl
        self.state = (start, start)
        self.frequency = None
        self.stops = []
        self.bias_time = parameters.bias_start_s if bias_up else 0.0
        self.pfd = 0
        self.pfd_since = 0.0
        self.pending_step = 0.0
        self.slips = 0
        self.cycles = 0
        self.edges = None

    def step_reference(self, step):
        self.pending_step += step

    def _trajectory(self, rates, end, run_from, pulse, half, every=False):
        """Oscillator phase up to end: θ rises at each (start, frequency) of rates from run_from
        and stands still for D once the injected edge has passed. Returns the divided edges, the
        end phase, t_phi, D and the pauses that reach past end, and with every the time of each
        oscillator edge (whole θ) as well."""
        parameters = self.parameters
        theta0 = self.theta
        stops = [(max(start, run_from), start + length - max(start, run_from), level)
                 for start, length, level in self.stops if start + length > run_from]
        tphi, delay = float("nan"), 0.0

        def rate_at(t):
            value = rates[0][1]
            for start, frequency in rates:
                if t >= start:
                    value = frequency
            return value

        def breakpoints(until):
            times = {run_from, until}
            times.update(start for start, _ in rates if run_from < start < until)
            for start, length, _ in stops:
                times.update(t for t in (start, start + length) if run_from < t < until)
            return sorted(times)

        def phase_at(t):
            for start, length, level in stops:
                if start <= t < start + length:
                    return level
            theta = theta0
            times = breakpoints(max(t, run_from))
            for left, right in zip(times[:-1], times[1:]):
                paused = any(start <= left < start + length for start, length, _ in stops)
                if not paused:
                    theta += rate_at(left) * (right - left)
            return theta

        def time_of(theta):
            """First time the phase reaches theta, the last rate held past end."""
            times = breakpoints(end) + [end + 1.0]
            level = theta0
            for left, right in zip(times[:-1], times[1:]):
                paused = any(start <= left < start + length for start, length, _ in stops)
                if paused:
                    continue
                rate = rate_at(left)
                # an edge that the phase reaches within rounding at a pause start comes before
                # the pause: it is the injected edge itself
                if level + rate * (right - left) >= theta - 1e-9:
                    return left + min(max(theta - level, 0.0) / rate, right - left)
                level += rate * (right - left)
            raise RuntimeError("phase never reaches the edge")

        if pulse is not None and rates[0][1] > 0:
            low = parameters.injection_tphi_s[0]
            rate = rate_at(pulse[0])
            theta_p = phase_at(pulse[0])
            edge = math.floor(theta_p - low * rate)
            tphi = (theta_p - edge) / rate
            if pulse[1]:
                delay = parameters.injection_delay(tphi, half)
                if tphi < 0:
                    stops.append((time_of(float(edge)), delay, float(edge)))
                else:
                    stops.append((pulse[0], delay, theta_p))

        theta1 = phase_at(end)
        divided = []
        if rates[0][1] > 0:
            count = math.floor(theta0 / self.ratio) + 1
            while count * self.ratio <= theta1:
                divided.append(time_of(count * self.ratio))
                count += 1
        later = [(max(start, end), start + length - max(start, end), level)
                 for start, length, level in stops if start + length > end]
        if every:
            edges = ([time_of(float(count)) for count in
                      range(math.floor(theta0) + 1, math.floor(theta1) + 1)]
                     if rates[0][1] > 0 else [])
            return divided, theta1, tphi, delay, later, edges
        return divided, theta1, tphi, delay, later

    def _detector(self, reference, end, divided, shift):
        """Tri-state detector over the cycle: the pump's (start, stop, up, dn) segments."""
        parameters = self.parameters
        events = [(reference, "ref")] + [(t + shift, "div") for t in divided]
        events.sort()
        state, since, slips = self.pfd, self.pfd_since, 0
        segments = []
        for when, kind in events:
            if kind == "ref":
                if state == 0:
                    state, since = 1, when
                elif state == 1:
                    slips += 1
                else:
                    segments.append((since, when + parameters.reset_pulse_s, 0, 1))
                    segments.append((when, when + parameters.reset_pulse_s, 1, 0))
                    state = 0
            else:
                if state == 0:
                    state, since = -1, when
                elif state == -1:
                    slips += 1
                else:
                    segments.append((since, when + parameters.reset_pulse_s, 1, 0))
                    segments.append((when, when + parameters.reset_pulse_s, 0, 1))
                    state = 0
        if state == 1:
            segments.append((since, end, 1, 0))
        elif state == -1:
            segments.append((since, end, 0, 1))
        return segments, state, since, slips

    def cycle(self, band, inj_en, bias_en, hold_low, hold_mid, hold_high, disturbance=None):
        parameters = self.parameters
        disturbance = disturbance or {}
        # a cycle runs from half a period before its reference edge to half a period after it,
        # so the detector and the injection act inside one cycle
        begin = self.time
        reference = begin + self.period / 2 + self.pending_step
        end = reference + self.period / 2
        length = end - begin
        window = parameters.window()

        # bias and start
        if bias_en:
            run_from = begin + max(parameters.bias_start_s - self.bias_time, 0.0)
            self.bias_time += length
        else:
            self.bias_time = 0.0
            run_from = end
        biased = bias_en and run_from < end
        running = biased and run_from < end

        # clamps and pump enable
        holds = [name for name, on in (("low", hold_low), ("mid", hold_mid), ("high", hold_high))
                 if on]
        conductance = parameters.clamp_siemens * len(holds) if biased else 0.0
        target = np.mean([window[name] for name in holds]) if holds else 0.0
        pumping = biased and not holds

        if self.theta is None:
            f0 = parameters.frequency(band, self.state[0])
            self.theta = -(self.period / 2 + self.start_error) * f0
            self.frequency = f0

        pulse_at = reference + parameters.detector_zero_tphi_s + disturbance.get("injection", 0.0)
        pulse = (pulse_at, bool(inj_en)) if running else None

        # the frequency follows vctrl averaged over each half of the cycle, before and after the
        # reference edge, and the cycle's edges and pump charge are iterated to agree with it
        first = self.frequency if running else 0.0
        second = first
        for _ in range(30):
            half = 1 / (first + second) if first > 0 else parameters.injection_period_s / 2
            rates = [(begin, first), (reference, second)]
            divided, theta1, tphi, delay, later = self._trajectory(
                rates, end, max(run_from, begin), pulse, half)
            # the pump acts as though the divided edge came detector_offset_s earlier
            segments, pfd, since, slips = self._detector(
                reference, end, divided,
                disturbance.get("detector", 0.0) - parameters.detector_offset_s)
            up, dn = parameters.pump_currents(self.state[0], inj_en)
            state, areas = self._filter(segments, begin, reference, end, up, dn, pumping,
                                        conductance, target)
            if not running:
                break
            offset = disturbance.get("vctrl", 0.0)
            updated = (parameters.frequency(band, areas[0] / (reference - begin) + offset),
                       parameters.frequency(band, areas[1] / (end - reference) + offset))
            done = abs(updated[0] - first) < 1e-3 and abs(updated[1] - second) < 1e-3
            first, second = updated
            if done:
                break
        frequency = ((first * (reference - begin) + second * (end - reference)) / length
                     if running else 0.0)
        if self.edges is not None:
            self.edges += self._trajectory(rates, end, max(run_from, begin), pulse, half,
                                           every=True)[-1]

        # detector error and phase_ok at this cycle's reference edge
        shift = disturbance.get("detector", 0.0)
        candidates = [t - reference + shift for t in divided]
        error = min(candidates, key=abs) if candidates else float("nan")
        edge = error - shift
        early, late = parameters.phase_ok_early_s, parameters.phase_ok_late_s
        inside = any(-early < t <= late for t in candidates)
        stale = any(t <= -early for t in candidates)
        phase_ok = bool(running and inside and not stale)

        count = theta1 - self.theta
        self.state = state
        self.theta = theta1 - disturbance.get("oscillator", 0.0) * second
        self.stops = later if running else self.stops
        if running:
            self.frequency = second
        self.pfd, self.pfd_since = pfd, since
        self.slips += slips
        self.time = end
        self.pending_step = 0.0
        self.cycles += 1
        return Cycle(oscillator_cycles=float(count), phase_ok=phase_ok, error_s=float(error),
                     tphi_s=float(tphi), vctrl_v=float(state[0]),
                     frequency_hz=float(frequency if running else 0.0), delay_s=float(delay),
                     slips=slips, edge_s=float(edge))

    def _filter(self, segments, begin, reference, end, up, dn, pumping, conductance, target):
        """Filter state at end and the integral of vctrl before and after the reference edge."""
        cuts = {begin, reference, end}
        for start, stop, _, _ in segments:
            cuts.update((min(max(start, begin), end), min(max(stop, begin), end)))
        cuts = sorted(cuts)
        state, areas = self.state, [0.0, 0.0]
        supply = self.parameters.supply_v
        for left, right in zip(cuts[:-1], cuts[1:]):
            if right - left <= 0:
                continue
            middle = (left + right) / 2
            current = 0.0
            if pumping:
                for start, stop, is_up, is_dn in segments:
                    if start <= middle < stop:
                        current += up * is_up - dn * is_dn
            state, part = filter_step(self.parameters, state, current, conductance, target,
                                      right - left)
            # the pump cannot drive the filter past the rails
            state = (min(max(state[0], 0.0), supply), min(max(state[1], 0.0), supply))
            areas[middle >= reference] += min(max(part, 0.0), supply * (right - left))
        return state, areas

    def delay_oscillator(self, amount):
        """Move every later oscillator edge by amount (s), as a timing error at this edge."""
        moved = []
        for start, length, level in self.stops:
            if start <= self.time:
                moved.append((start, length + amount, level))
            else:
                moved.append((start + amount, length, level))
        if not any(start <= self.time for start, _, _ in self.stops):
            self.theta -= amount * self.frequency
        self.stops = moved

    def next_divided(self, count=None, frequency=None):
        """Time of the divided edge at count (by default the next one) from the present phase at
        frequency (by default the present one), against the next reference edge."""
        if count is None:
            count = math.floor(self.theta / self.ratio) + 1
        frequency = frequency or self.frequency
        base = self.time + (count * self.ratio - self.theta) / frequency
        for start, length, _ in sorted(self.stops):
            if base > start + 1e-16:
                base += length
        return base - (self.time + self.period / 2), count


def search_band(parameters, ratio16, f_ref):
    """The code whose mid-window frequency is nearest the target, as the band search keeps it."""
    target = (16 if ratio16 else 12) * f_ref
    return min(range(32), key=lambda code: abs(
        parameters.frequency(code, parameters.window_mid_v) - target))


def settle(parameters, ratio16, f_ref, inj_en=True, band=None, cycles=600, loop=None):
    """A loop run into lock from the analytic lock point; returns (loop, band, last samples)."""
    ratio = 16 if ratio16 else 12
    band = search_band(parameters, ratio16, f_ref) if band is None else band
    if loop is None:
        start = parameters.vctrl_for(band, ratio * f_ref)
        if start is None:
            start = parameters.window_mid_v
        loop = Loop(parameters, ratio16, f_ref, vctrl=start, bias_up=True)
    samples = [loop.cycle(band, inj_en, True, False, False, False) for _ in range(cycles)]
    return loop, band, samples


def settled(samples, tolerance=0.05e-12, span=50):
    tail = np.array([sample.error_s for sample in samples[-span:]])
    return bool(np.all(np.isfinite(tail)) and np.ptp(tail) <= tolerance)


def lock_point(parameters, ratio16=True, f_ref=250e6, band=None, cycles=600, start=None):
    """Settled injection lock: band, vctrl, t_phi, D and the slope of D there.

    start, a settled loop at band, is copied with these parameters in place of its own and run
    on, so that a small change of the parameters settles in fewer cycles.
    """
    if start is not None:
        if band is None:
            raise ValueError("a start needs its band")
        start = copy.deepcopy(start)
        start.parameters = parameters
    loop, band, samples = settle(parameters, ratio16, f_ref, True, band, cycles, start)
    last = samples[-1]
    half = 1 / (2 * last.frequency_hz)
    step = 0.25e-12
    slope = (parameters.injection_delay(last.tphi_s + step, half)
             - parameters.injection_delay(last.tphi_s - step, half)) / (2 * step)
    ratio = 16 if ratio16 else 12
    return {"loop": loop, "band": band, "settled": settled(samples), "vctrl_v": last.vctrl_v,
            "tphi_s": last.tphi_s, "delay_s": last.delay_s, "error_s": last.error_s,
            "detuning_s": 1 / f_ref - ratio / last.frequency_hz, "slope": slope,
            "frequency_hz": last.frequency_hz}


def static_offset(up, dn, reset):
    """Detector error in lock from a pump mismatch over the reset pulse, positive for a late
    divided edge: the weaker current must run alone for the time that makes up the difference."""
    return reset * (dn - up) / up if dn > up else -reset * (up - dn) / dn


def deterministic_jitter(loop, band, cycles=8):
    """Peak-to-peak TIE of the oscillator's rising edges over whole reference cycles, run on
    from a copy of a settled loop with injection on; the model has no noise, so this is its
    deterministic jitter, taken as measure.dj_pp takes it from a transistor run."""
    from tyrinjectclock import measure

    run = copy.deepcopy(loop)
    run.edges = []
    for _ in range(cycles):
        run.cycle(band, True, True, False, False, False)
    return measure.dj_pp(run.edges, 1 / run.period)


INPUTS = ("oscillator", "injection", "detector", "vctrl")


def linearise(loop, band, inj_en, delta=0.02e-12, volts=0.02e-3):
    """Per-cycle map linearised at the loop's present (settled) state by central differences.

    The state at a cycle boundary is the oscillator's phase, read as the time of its next divided
    edge at a fixed frequency (s), vctrl and the C1 voltage (V). The inputs are the oscillator's
    own timing step over the cycle, the injection pulse's timing, the detector's timing (all s)
    and a vctrl offset on the oscillator (V). The output is the divided edge's time against the
    reference edge inside the cycle, which also depends on the frequency over that cycle.
    Returns A (3x3), B (3 x inputs), C (3) and D (inputs).
    """
    def advance(base, change=None, disturbance=None):
        moved = copy.deepcopy(base)
        if change is not None:
            kind, amount = change
            if kind == 0:
                moved.delay_oscillator(amount)
            else:
                state = list(moved.state)
                state[kind - 1] += amount
                moved.state = tuple(state)
        sample = moved.cycle(band, inj_en, True, False, False, False, disturbance=disturbance)
        return moved, sample.edge_s

    nominal, _ = advance(loop)
    _, count = nominal.next_divided()

    def readout(result):
        after, edge = result
        return np.array([after.next_divided(count, nominal.frequency)[0], after.state[0],
                         after.state[1], edge])

    steps = (delta, volts, volts)
    a, c = np.zeros((3, 3)), np.zeros(3)
    for index, size in enumerate(steps):
        plus = readout(advance(loop, (index, size)))
        minus = readout(advance(loop, (index, -size)))
        column = (plus - minus) / (2 * size)
        a[:, index], c[index] = column[:3], column[3]
    b, d = np.zeros((3, len(INPUTS))), np.zeros(len(INPUTS))
    for index, name in enumerate(INPUTS):
        size = volts if name == "vctrl" else delta
        plus = readout(advance(loop, disturbance={name: size}))
        minus = readout(advance(loop, disturbance={name: -size}))
        column = (plus - minus) / (2 * size)
        b[:, index], d[index] = column[:3], column[3]
    return a, b, c, d


def poles(parameters, ratio16=True, f_ref=250e6, inj_en=True, band=None, at=None):
    """Poles of the linearised loop at its own settled lock point, or at the state of the settled
    loop at (band given), whose parameters are replaced by these."""
    if at is not None:
        loop = copy.deepcopy(at)
        loop.parameters = parameters
    elif inj_en:
        loop, band, _ = settle(parameters, ratio16, f_ref, True, band)
    else:
        loop, band, _ = settle(parameters, ratio16, f_ref, True, band)
        loop, band, _ = settle(parameters, ratio16, f_ref, False, band, cycles=800, loop=loop)
    a, _, _, _ = linearise(loop, band, inj_en)
    return np.linalg.eigvals(a)


def noise_transfer(parameters, ratio16, f_ref, frequency_hz):
    """|H(f)|^2 of each noise source to the output phase in lock, injection on and loop closed.

    The per-cycle map is linearised at the settled lock point (linearise). A source's timing
    sequence drives the map's input, and the output is the oscillator edge timing, both taken as
    phase at the output frequency, evaluated at z = exp(j 2 pi f / f_ref) below f_ref / 2. The
    oscillator's free-running phase enters as its increment over each cycle, so its input is
    (z - 1) times the phase. vctrl noise is frequency noise of the oscillator, given as its
    free-running phase, so it is shaped as the oscillator's own.
    """
    loop, band, _ = settle(parameters, ratio16, f_ref, True)
    a, b, c, d = linearise(loop, band, True)
    frequency_hz = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    z = np.exp(2j * np.pi * frequency_hz / f_ref)
    shaped = {}
    for index, name in enumerate(INPUTS[:3]):
        gains = np.array([c @ np.linalg.solve(point * np.eye(3) - a, b[:, index]) + d[index]
                          for point in z])
        if name == "oscillator":
            gains = gains * (1 - 1 / z)
        shaped[name] = np.abs(gains) ** 2
    return {"oscillator": shaped["oscillator"], "injection": shaped["injection"],
            "loop": shaped["oscillator"].copy(), "detector": shaped["detector"],
            "buffer": np.ones_like(frequency_hz)}


def step_response(parameters, ratio16=True, f_ref=250e6, step=20e-12, cycles=12, band=None):
    """Detector error of each cycle after the reference moves step later, from settled lock at
    band (by default the band search's code), against the settled error before the step.

    The fine gain falls by half towards the bottom of the window, so a comparison with a
    transistor run must use that run's code.
    """
    if band is not None and band not in range(32):
        raise ValueError(f"band {band!r} is not a code from 0 to 31")
    point = lock_point(parameters, ratio16, f_ref, band)
    if not point["settled"]:
        raise ValueError(f"the model does not settle into lock at band {point['band']}")
    loop, band = point["loop"], point["band"]
    loop.step_reference(step)
    return np.array([loop.cycle(band, True, True, False, False, False).error_s - point["error_s"]
                     for _ in range(cycles)])
