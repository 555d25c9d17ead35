import numpy as np
import pytest

from tyrinjectclock import lock_point


def test_drift_of_a_line():
    samples = 0.3 + 2e-5 * np.arange(9)
    rate, level = lock_point.drift(samples)
    assert rate == pytest.approx(2e-5, rel=1e-9)
    assert level == pytest.approx(0.3 + 8e-5, rel=1e-9)


@pytest.mark.parametrize("samples", [[0.3, 0.31], [0.3, np.nan, 0.31, 0.32], []])
def test_drift_refuses_short_or_garbled(samples):
    with pytest.raises(ValueError):
        lock_point.drift(samples)


def test_settled_point_of_a_first_order_loop_in_both_orders():
    settled, k = 0.2242, -0.04
    lower, upper = (settled - 0.7e-3, k * -0.7e-3), (settled + 1.1e-3, k * 1.1e-3)
    for first, second in ((lower, upper), (upper, lower)):
        value, pole = lock_point.settled_point(first, second)
        assert value == pytest.approx(settled, abs=1e-9)
        assert pole == pytest.approx(0.96, abs=1e-9)


def test_settled_point_from_runs_on_one_side():
    settled, k = 0.31, -0.025
    value, pole = lock_point.settled_point((0.3125, k * 2.5e-3), (0.3110, k * 1.0e-3))
    assert value == pytest.approx(settled, abs=1e-9)
    assert pole == pytest.approx(0.975, abs=1e-9)


@pytest.mark.parametrize("first, second", [((0.30, -1e-5), (0.31, 1e-5)),
                                           ((0.30, 1e-5), (0.30, -1e-5)),
                                           ((0.30, 1e-5), (0.31, np.nan))])
def test_settled_point_refuses_drifts_that_do_not_settle(first, second):
    with pytest.raises(ValueError):
        lock_point.settled_point(first, second)


def test_at_point_on_the_line_and_beyond_it():
    assert lock_point.at_point((0.30, 2.0), (0.31, 4.0), 0.305) == pytest.approx(3.0)
    assert lock_point.at_point((0.31, 4.0), (0.30, 2.0), 0.32) == pytest.approx(6.0)
    with pytest.raises(ValueError):
        lock_point.at_point((0.30, 2.0), (0.30, 4.0), 0.30)


def oscillator(count=16, period=250e-12, half=124e-12, injected=5, delay=1.6e-12):
    rises = period * np.arange(count)
    falls = rises + half
    falls[injected] += delay
    rises[injected + 1:] += delay
    falls[injected + 1:] += delay
    return rises, falls


def test_injected_delays_known_answer():
    rises, falls = oscillator()
    pulse = rises[5] - 6.5e-12
    tphi, delay = lock_point.injected_delays(rises, falls, [pulse], -10e-12, 4e-9)
    assert tphi == pytest.approx(-6.5e-12, abs=1e-16)
    assert delay == pytest.approx(1.6e-12, abs=1e-16)


def test_injected_delays_late_pulse_and_a_doubled_delay():
    rises, falls = oscillator(delay=3.2e-12)
    tphi, delay = lock_point.injected_delays(rises, falls, [rises[5] + 2e-12], -10e-12, 4e-9)
    assert tphi == pytest.approx(2e-12, abs=1e-16)
    assert delay == pytest.approx(3.2e-12, abs=1e-16)


def test_injected_delays_swapped_edges_read_the_other_half():
    rises, falls = oscillator()
    _, delay = lock_point.injected_delays(falls, rises, [rises[5] - 6.5e-12], -10e-12, 4e-9)
    assert abs(delay - 1.6e-12) > 1e-12


@pytest.mark.parametrize("pulses", [[], [1.2e-9, 1.3e-9]])
def test_injected_delays_needs_one_pulse(pulses):
    rises, falls = oscillator()
    with pytest.raises(ValueError):
        lock_point.injected_delays(rises, falls, pulses, -10e-12, 4e-9)


def test_slope_of_two_runs_and_too_close_a_span():
    assert lock_point.slope((-9.5e-12, -5.5e-12), (0.6e-12, 2.2e-12)) == pytest.approx(0.4)
    assert lock_point.slope((-5.5e-12, -9.5e-12), (2.2e-12, 0.6e-12)) == pytest.approx(0.4)
    with pytest.raises(ValueError):
        lock_point.slope((-5.5e-12, -5.45e-12), (2.2e-12, 2.1e-12))


def stepped(drift=0.1e-12, at=8, e0=4e-12, e1=1e-12):
    errors = 0.5e-12 + drift * np.arange(12)
    errors[at] += e0
    errors[at + 1] += e1
    return errors


def test_response_takes_off_the_runs_own_drift():
    values = lock_point.response(stepped(), 8, 3)
    assert values[0] == pytest.approx(4e-12, abs=1e-18)
    assert values[1] == pytest.approx(1e-12, abs=1e-18)
    assert values[2] == pytest.approx(0.0, abs=1e-18)


def test_first_cycle_correction_against_drift():
    assert lock_point.first_cycle_correction(stepped(), 8, 3) == pytest.approx(0.75)
    assert lock_point.first_cycle_correction(stepped(drift=-0.2e-12), 8, 3) == pytest.approx(0.75)
    # a mean of the cycles before the step leaves the drift in and misses by far more than 0.05
    errors = stepped()
    base = errors[6:8].mean()
    assert abs(1 - (errors[9] - base) / (errors[8] - base) - 0.75) > 0.05


@pytest.mark.parametrize("at, fit", [(8, 1), (8, 9), (12, 3)])
def test_response_refuses_a_bad_fit(at, fit):
    with pytest.raises(ValueError):
        lock_point.response(stepped(), at, fit)


def test_response_refuses_garbled_errors():
    errors = stepped()
    errors[3] = np.nan
    with pytest.raises(ValueError):
        lock_point.response(errors, 8, 3)
