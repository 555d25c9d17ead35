import math

import numpy as np
import pytest

from tyrinjectclock import measure

F_OUT = 4.0e9
F_REF = 250e6
PER = 16
PP = 3.0e-12
START = 1.0e-9


def sawtooth(pp=PP, f_out=F_OUT, per=PER, cycles=10):
    """Edge times of a clock whose TIE ramps by pp over a reference cycle, then snaps back."""
    step = pp / (per - 1)
    spans = np.full(cycles * per, 1 / f_out + step)
    spans[per - 1::per] = 1 / f_out - (per - 1) * step
    return START + np.concatenate([[0.0], np.cumsum(spans)])


def known_spur(pp=PP, f_out=F_OUT, per=PER):
    # fundamental of a ramp sampled per times a cycle: step / sin(pi / per)
    amplitude = 2 * np.pi * f_out * (pp / (per - 1)) / math.sin(math.pi / per)
    return 20 * math.log10(amplitude / 2)


def close(value, target, share=0.02):
    return abs(value / target - 1) <= share


def close_db(value, target, share=0.02):
    return abs(10 ** ((value - target) / 20) - 1) <= share


def waveform(times, f_out=F_OUT, vdd=0.7, rise=20e-12, step=0.5e-12):
    """Rising edges at the given times, falling edges on the ideal grid between them."""
    ideal = START + np.arange(times.size) / f_out + 0.5 / f_out
    corners, levels = [], []
    for up, down in zip(times, ideal):
        corners += [up - rise / 2, up + rise / 2, down - rise / 2, down + rise / 2]
        levels += [0.0, vdd, vdd, 0.0]
    time = np.arange(START - 50e-12, ideal[-1] + 50e-12, step)
    return time, np.interp(time, corners, levels)


def test_edges_ramp():
    time = np.linspace(0, 1e-9, 101)
    crossed = measure.edges(time, 0.7e9 * time, 0.35)
    assert crossed == pytest.approx([0.5e-9], abs=1e-18)


def test_edges_sine():
    f = 1e9
    time = np.linspace(0, 3e-9, 3001)
    voltage = 0.35 + 0.35 * np.sin(2 * np.pi * f * time)
    level = 0.35 + 0.35 * 0.5
    up = measure.edges(time, voltage, level)
    down = measure.edges(time, voltage, level, rising=False)
    assert up == pytest.approx((np.arange(3) + 1 / 12) / f, abs=1e-14)
    assert down == pytest.approx((np.arange(3) + 5 / 12) / f, abs=1e-14)


def test_edges_sample_on_level_counts_once():
    assert measure.edges([0, 1, 2, 3], [0, 0.5, 1, 1], 0.5) == pytest.approx([1.0])


@pytest.mark.parametrize("time, voltage", [
    ([], []),
    ([0, 2, 1, 3], [0, 1, 0, 1]),
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2, 3], [0, np.nan, 1, 0]),
    ([0, 1, 2, 3], [0, 0.1, 0.2, 0.1]),
    (["0", "1"], ["0", "1"]),
])
def test_edges_rejects(time, voltage):
    with pytest.raises(ValueError):
        measure.edges(time, voltage, 0.5)


def test_periods():
    assert measure.periods([0, 1, 2, 3.5]) == pytest.approx([1, 1, 1.5])


def test_tie_zero_for_frequency_offset():
    times = START + np.arange(161) / 4.004e9
    assert np.ptp(measure.tie(times)) < 1e-18
    assert np.ptp(measure.tie(times, F_REF)) < 1e-18


def test_tie_late_edge_is_positive():
    times = START + np.arange(161) / F_OUT
    times[80] += 1e-12
    error = measure.tie(times)
    assert error[80] == pytest.approx(1e-12, rel=0.02)
    assert np.argmax(error) == 80


def test_sawtooth_known_answer():
    times = sawtooth()
    assert close(measure.dj_pp(times, F_REF), PP)
    assert close_db(measure.spur_dbc(times, F_REF), known_spur())
    assert abs(known_spur() - 20 * math.log10(F_OUT * PP)) < 1.0


def test_sawtooth_n12():
    times = sawtooth(f_out=3.0e9, per=12)
    assert close(measure.dj_pp(times, F_REF), PP)
    assert close_db(measure.spur_dbc(times, F_REF), known_spur(f_out=3.0e9, per=12))


def test_doubled_sawtooth_fails_known_answer():
    times = sawtooth(pp=2 * PP)
    dj, spur = measure.dj_pp(times, F_REF), measure.spur_dbc(times, F_REF)
    assert not close(dj, PP)
    assert not close_db(spur, known_spur())
    assert close(dj, 2 * PP)
    assert close_db(spur, known_spur() + 20 * math.log10(2))


def test_swapped_edges_fail_known_answer():
    time, voltage = waveform(sawtooth())
    up = measure.edges(time, voltage, 0.35)
    down = measure.edges(time, voltage, 0.35, rising=False)
    assert close(measure.dj_pp(up, F_REF), PP)
    assert close_db(measure.spur_dbc(up, F_REF), known_spur())
    assert measure.dj_pp(down, F_REF) < 0.1e-12
    assert measure.spur_dbc(down, F_REF) < known_spur() - 20


def test_truncated_input_fails():
    times = sawtooth()
    with pytest.raises(ValueError):
        measure.periods(times[:2])
    with pytest.raises(ValueError):
        measure.dj_pp(times[:2])
    with pytest.raises(ValueError):
        measure.spur_dbc(times[:PER + 8], F_REF)


@pytest.mark.parametrize("times", [[], np.array([])])
def test_empty_input_fails(times):
    for figure in (measure.periods, measure.tie, measure.dj_pp):
        with pytest.raises(ValueError):
            figure(times)
    with pytest.raises(ValueError):
        measure.spur_dbc(times, F_REF)


def garbled():
    times = sawtooth()
    nan = times.copy()
    nan[40] = np.nan
    repeated = np.insert(times, 40, times[40])
    return {
        "strings": [str(value) for value in times],
        "nan": nan,
        "reversed": times[::-1],
        "repeated": repeated,
        "missed edge": np.delete(times, 40),
        "extra edge": np.insert(times, 40, 0.5 * (times[39] + times[40])),
        "two columns": np.stack([times, times], axis=1),
    }


@pytest.mark.parametrize("case", list(garbled()))
def test_garbled_input_fails(case):
    times = garbled()[case]
    with pytest.raises(ValueError):
        measure.periods(times)
    with pytest.raises(ValueError):
        measure.dj_pp(times, F_REF)
    with pytest.raises(ValueError):
        measure.spur_dbc(times, F_REF)


@pytest.mark.parametrize("f_ref", [300e6, 0, -F_REF, np.nan, "fast", 8e9])
def test_bad_reference_fails(f_ref):
    with pytest.raises(ValueError):
        measure.spur_dbc(sawtooth(), f_ref)


def test_worst_in_both_orders():
    assert measure.worst([3.1e-12, 4.2e-12]) == 4.2e-12
    assert measure.worst([4.2e-12, 3.1e-12]) == 4.2e-12
    assert measure.worst([-37.8, -31.2]) == -31.2
    assert measure.worst([-31.2, -37.8]) == -31.2
    assert measure.worst({"tt": -35.0, "ss": -33.5, "ff": -36.0}) == -33.5


@pytest.mark.parametrize("figures", [[], [1.0, np.nan], ["-30", "-35"]])
def test_worst_rejects(figures):
    with pytest.raises(ValueError):
        measure.worst(figures)
