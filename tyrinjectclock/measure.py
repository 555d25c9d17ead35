"""Clock figures from a sampled waveform or a sequence of edge times.

Times are in seconds. TIE is positive for a late edge. A locked record gives
f_ref where it can: the ideal clock is then fitted through the means of whole
reference cycles, which the periodic error itself does not tilt.
"""

import math

import numpy as np

JUMP = 1.5
RATIO_SLACK = 0.1


def _array(values, name):
    try:
        data = np.asarray(values)
    except Exception as failure:
        raise ValueError(f"{name}: not a numeric array ({failure})") from None
    if data.dtype.kind not in "iuf":
        raise ValueError(f"{name}: not numeric (dtype {data.dtype})")
    data = data.astype(float)
    if data.ndim != 1:
        raise ValueError(f"{name}: expected one dimension, got shape {data.shape}")
    if data.size == 0:
        raise ValueError(f"{name}: empty")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{name}: holds NaN or infinity at index {int(np.argmin(np.isfinite(data)))}")
    return data


def _frequency(f_ref):
    try:
        value = float(f_ref)
    except (TypeError, ValueError):
        raise ValueError(f"f_ref: not a number ({f_ref!r})") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"f_ref: must be finite and positive, got {value}")
    return value


def edges(time, voltage, level, rising=True):
    """Times where voltage crosses level in the given direction, linearly interpolated."""
    time = _array(time, "time")
    voltage = _array(voltage, "voltage")
    if time.size != voltage.size:
        raise ValueError(f"time has {time.size} samples, voltage {voltage.size}")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"time decreases at sample {int(np.argmax(np.diff(time) < 0)) + 1}")
    level = float(level)
    before, after = voltage[:-1], voltage[1:]
    if rising:
        found = np.flatnonzero((before < level) & (after >= level))
    else:
        found = np.flatnonzero((before > level) & (after <= level))
    if found.size == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} crossing of {level} in {time.size} samples")
    share = (level - before[found]) / (after[found] - before[found])
    return time[found] + share * (time[found + 1] - time[found])


def _edge_times(edge_times, least=3):
    """Checked edge times: enough of them, increasing, no missed or extra edge."""
    times = _array(edge_times, "edge times")
    if times.size < least:
        raise ValueError(f"{times.size} edges, at least {least} needed")
    gaps = np.diff(times)
    if np.any(gaps <= 0):
        raise ValueError(f"edge times do not increase at edge {int(np.argmax(gaps <= 0)) + 1}")
    median = float(np.median(gaps))
    wild = np.flatnonzero((gaps > JUMP * median) | (gaps < median / JUMP))
    if wild.size:
        index = int(wild[0])
        raise ValueError(f"period {index} is {gaps[index] / median:.3g} times the median "
                         f"{median:.4g} s: a missed or extra edge")
    return times


def _per_cycle(times, f_ref):
    """Whole output periods per reference period."""
    slope = np.polyfit(np.arange(times.size), times, 1)[0]
    ratio = 1.0 / (slope * _frequency(f_ref))
    per = int(round(ratio))
    if per < 2:
        raise ValueError(f"output at {ratio:.4g} times f_ref: f_ref is not below the output")
    if abs(ratio - per) > RATIO_SLACK:
        raise ValueError(f"output at {ratio:.4g} times f_ref: not a whole multiple")
    return per


def _ideal(times, per=None):
    """Slope and offset of the ideal clock, edge time against edge index."""
    index = np.arange(times.size, dtype=float)
    if per is None:
        slope, offset = np.polyfit(index, times, 1)
        return slope, offset
    cycles = times.size // per
    if cycles < 2:
        raise ValueError(f"{times.size} edges hold {cycles} whole reference cycles "
                         f"of {per} edges, at least 2 needed")
    means = times[:cycles * per].reshape(cycles, per).mean(axis=1)
    centres = index[:cycles * per].reshape(cycles, per).mean(axis=1)
    slope = np.polyfit(centres, means, 1)[0]
    return slope, float(np.mean(times - slope * index))


def periods(edge_times):
    """Differences of successive edge times."""
    return np.diff(_edge_times(edge_times))


def tie(edge_times, f_ref=None):
    """Time-interval error of each edge against the best-fit ideal clock."""
    times = _edge_times(edge_times)
    per = None if f_ref is None else _per_cycle(times, f_ref)
    slope, offset = _ideal(times, per)
    return times - (offset + slope * np.arange(times.size))


def dj_pp(edge_times, f_ref=None):
    """Deterministic jitter, peak to peak TIE of a noiseless run."""
    return float(np.ptp(tie(edge_times, f_ref)))


def spur_dbc(edge_times, f_ref):
    """Reference spur, one sideband relative to the carrier, in dBc.

    The phase error 2*pi*f_out*TIE at the edges is resolved at f_ref over
    the whole reference cycles of the record.
    """
    times = _edge_times(edge_times)
    per = _per_cycle(times, f_ref)
    slope, offset = _ideal(times, per)
    count = (times.size // per) * per
    index = np.arange(count)
    phase = 2 * np.pi * (times[:count] - offset - slope * index) / slope
    component = 2.0 / count * np.sum(phase * np.exp(-2j * np.pi * index / per))
    amplitude = abs(component)
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(amplitude / 2)


def worst(figures):
    """The largest of several figures (DJ, spur), given as a sequence or a mapping."""
    if isinstance(figures, dict):
        figures = list(figures.values())
    return float(np.max(_array(list(figures), "figures")))
