import dataclasses
import json
import math

import numpy as np
import pytest

from tyrinjectclock import blocks, model

F_REF = 250e6
PERIOD = 1 / F_REF


def quiet(parameters):
    """No pump current, so vctrl and the free-running frequency stay where they start."""
    zero = [0.0] * len(parameters.pump_v)
    return dataclasses.replace(parameters, pump_up_a=zero, pump_dn_a=zero, pump_up_inj_a=zero,
                               pump_dn_inj_a=zero)


def linear_injection(parameters, slope, band, vctrl):
    """D(t_phi) a straight line, measured at the oscillator's own period so no scaling applies."""
    tphi = np.arange(-60, 121, 10) * 1e-12
    period = 1 / parameters.frequency(band, vctrl)
    return dataclasses.replace(parameters, injection_tphi_s=list(tphi),
                               injection_delay_s=list(4e-12 + slope * (tphi + 6.5e-12)),
                               injection_period_s=period)


def run(loop, band, cycles, inj_en=True):
    return [loop.cycle(band, inj_en, True, False, False, False) for _ in range(cycles)]


def test_filter_step_matches_closed_form():
    parameters = model.typical()
    r, c1, c2 = parameters.filter_r_ohm, parameters.filter_c1_f, parameters.filter_c2_f
    total, tau = c1 + c2, r * c1 * c2 / (c1 + c2)
    current = 40e-6
    for duration in (1e-9, 4e-9, 20e-9):
        (vctrl, vc1), area = model.filter_step(parameters, (0.0, 0.0), current, 0.0, 0.0,
                                               duration)
        expected = current * duration / total + current * r * (c1 / total) ** 2 * (
            1 - math.exp(-duration / tau))
        assert vctrl == pytest.approx(expected, rel=1e-9)
        assert vc1 < vctrl
        assert area == pytest.approx(current * duration ** 2 / (2 * total) + current * r * (
            c1 / total) ** 2 * (duration - tau * (1 - math.exp(-duration / tau))), rel=1e-9)


def test_clamp_pulls_to_its_window_voltage():
    parameters = model.typical()
    (vctrl, _), _ = model.filter_step(parameters, (0.45, 0.45), 0.0, parameters.clamp_siemens,
                                      0.325, 2e-6)
    assert vctrl == pytest.approx(0.325, abs=1e-4)


@pytest.mark.parametrize("slope", [0.3, 0.5])
def test_injection_decay_follows_one_minus_slope(slope):
    base = quiet(model.typical())
    band = model.search_band(base, True, F_REF)
    vctrl = base.vctrl_for(band, 16 * F_REF * 1.0008)
    parameters = linear_injection(base, slope, band, vctrl)
    loop = model.Loop(parameters, True, F_REF, start_error=-12e-12, vctrl=vctrl, bias_up=True)
    errors = np.array([sample.error_s for sample in run(loop, band, 40)])
    final = errors[-1]
    ratios = (errors[2:8] - final) / (errors[1:7] - final)
    assert ratios == pytest.approx(np.full(6, 1 - slope), abs=0.01)


def quiet_lock(cycles=200):
    """A loop with the pump quiet, run into injection lock 0.08% fast."""
    parameters = quiet(model.typical())
    band = model.search_band(parameters, True, F_REF)
    vctrl = parameters.vctrl_for(band, 16 * F_REF * 1.0008)
    loop = model.Loop(parameters, True, F_REF, vctrl=vctrl, bias_up=True)
    last = run(loop, band, cycles)[-1]
    return parameters, band, loop, last


def test_lock_where_delay_equals_detuning():
    parameters, band, loop, last = quiet_lock()
    detuning = PERIOD - 16 / last.frequency_hz
    assert detuning > 2e-12
    assert last.delay_s == pytest.approx(detuning, abs=0.01e-12)
    half = 1 / (2 * last.frequency_hz)
    assert parameters.injection_delay(last.tphi_s, half) == pytest.approx(detuning, abs=0.01e-12)


@pytest.mark.parametrize("error, sign", [(20e-12, 1), (-20e-12, -1), (35e-12, 1), (-35e-12, -1)])
def test_pump_corrects_with_the_sign_of_the_error(error, sign):
    parameters = model.typical()
    band = model.search_band(parameters, True, F_REF)
    vctrl = parameters.vctrl_for(band, 16 * F_REF)
    loop = model.Loop(parameters, True, F_REF, start_error=error, vctrl=vctrl, bias_up=True)
    sample = loop.cycle(band, False, True, False, False, False)
    assert sample.error_s == pytest.approx(error, abs=1e-12)
    assert sign * (sample.vctrl_v - vctrl) > 0.5e-3


@pytest.mark.parametrize("offset", [0.01, -0.01, 0.004])
def test_cycle_slips_follow_the_frequency_error(offset):
    parameters = quiet(model.typical())
    band = model.search_band(parameters, True, F_REF)
    vctrl = parameters.vctrl_for(band, 16 * F_REF * (1 + offset))
    loop = model.Loop(parameters, True, F_REF, vctrl=vctrl, bias_up=True)
    cycles = 500
    run(loop, band, cycles, inj_en=False)
    assert abs(loop.slips - abs(offset) * cycles) <= 1


def test_no_slips_in_lock():
    parameters = model.typical()
    loop, band, samples = model.settle(parameters, True, F_REF, True)
    assert loop.slips == 0
    assert all(sample.phase_ok for sample in samples[-50:])


def test_loop_unstable_with_a_huge_pump_current():
    parameters = model.typical()
    scale = lambda values: [200 * value for value in values]
    strong = dataclasses.replace(parameters, pump_up_a=scale(parameters.pump_up_a),
                                 pump_dn_a=scale(parameters.pump_dn_a))
    assert np.max(np.abs(model.poles(parameters, inj_en=False))) < 1
    loop, band, _ = model.settle(parameters, True, F_REF, True)
    loop, band, _ = model.settle(parameters, True, F_REF, False, band, cycles=800, loop=loop)
    assert np.max(np.abs(model.poles(parameters, inj_en=False, band=band, at=loop))) < 1
    assert np.max(np.abs(model.poles(strong, inj_en=False, band=band, at=loop))) > 1


def test_phase_ok_window():
    parameters = quiet(model.typical())
    band = model.search_band(parameters, True, F_REF)
    vctrl = parameters.vctrl_for(band, 16 * F_REF)
    for error, expected in ((20e-12, True), (-20e-12, True), (40e-12, False), (-40e-12, False)):
        loop = model.Loop(parameters, True, F_REF, start_error=error, vctrl=vctrl, bias_up=True)
        assert loop.cycle(band, False, True, False, False, False).phase_ok is expected


def test_dead_until_the_bias_is_up():
    parameters = model.typical()
    loop = model.Loop(parameters, True, F_REF)
    counts = [loop.cycle(11, False, True, False, True, False).oscillator_cycles
              for _ in range(12)]
    start_cycles = parameters.bias_start_s / PERIOD
    assert counts[0] == 0
    assert all(count == 0 for count in counts[:int(start_cycles)])
    assert counts[-1] == pytest.approx(parameters.frequency(11, parameters.window_mid_v) * PERIOD,
                                       rel=0.02)
    idle = model.Loop(parameters, True, F_REF)
    assert idle.cycle(11, False, False, False, True, False).oscillator_cycles == 0


def test_noise_transfer_shapes():
    frequency = np.array([1e4, 1e8])
    transfer = model.noise_transfer(model.typical(), True, F_REF, frequency)
    assert set(transfer) == {"oscillator", "injection", "loop", "detector", "buffer"}
    assert transfer["oscillator"][0] < 1e-3
    assert transfer["detector"][0] == pytest.approx(1.0, abs=0.05)
    assert np.all(transfer["buffer"] == 1)


def test_parameters_round_trip(tmp_path):
    parameters = model.typical()
    path = tmp_path / "model.json"
    parameters.save(path)
    assert next(iter(json.loads(path.read_text()))) == "generated_by"
    assert model.Parameters.load(path) == parameters


@pytest.mark.parametrize("text", [
    "", "{", "[]", '{"corner": "tt"}',
    json.dumps({"generated_by": "x"}),
])
def test_garbled_parameter_files_fail(tmp_path, text):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(model.ParameterError):
        model.Parameters.load(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.Parameters.load(tmp_path / "none.json")


@pytest.mark.parametrize("change", [
    {"injection_delay_s": [1e-12]}, {"filter_c1_f": float("nan")}, {"pump_v": [0.3, 0.2, 0.4]},
    {"charge_time_s": "1e-9"}, {"filter_r_ohm": -1.0},
])
def test_bad_parameter_values_fail(tmp_path, change):
    data = dataclasses.asdict(model.typical())
    data.update(change)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError):
        model.Parameters.load(path)


def test_tuning_fit_recovers_a_known_law():
    truth = dataclasses.replace(model.typical(), charge_time_s=2.1e-9, latch_delay_s=31e-12,
                                offset_lsb=7.5, tuning_v=[0.2, 0.325, 0.45],
                                tuning_lsb=[0.0, 1.4, 2.6])
    table = {(code, control): truth.frequency(code, control)
             for code in (0, 8, 16, 24, 31) for control in (0.2, 0.325, 0.45)}
    fitted = blocks.fit_tuning(table)
    assert fitted.charge_time_s == pytest.approx(2.1e-9, rel=1e-4)
    assert fitted.latch_delay_s == pytest.approx(31e-12, rel=1e-3)
    assert fitted.offset_lsb == pytest.approx(7.5, rel=1e-4)
    assert fitted.tuning_lsb == pytest.approx([0.0, 1.4, 2.6], abs=1e-4)
    assert fitted.tuning_residual_pct < 1e-4
    bent = dict(table)
    bent[(31, 0.45)] *= 1.02
    assert blocks.fit_tuning(bent).tuning_residual_pct > 0.5


def test_tuning_fit_needs_points():
    with pytest.raises(Exception):
        blocks.fit_tuning({(0, 0.2): 2e9, (8, 0.2): 3e9})


def test_foot_of_the_injection_characteristic():
    tphi = np.array([-60, -40, -30, -20, -15, -10, 0, 10]) * 1e-12
    delay = np.array([0.1, 0.12, 0.3, 0.55, 1.2, 2.5, 6, 9]) * 1e-12
    assert blocks.foot(tphi, delay) == pytest.approx(-20e-12)
    assert blocks.foot(tphi, delay, tolerance=1.5e-12) == pytest.approx(-15e-12)
    with pytest.raises(ValueError):
        blocks.foot(tphi, np.full(len(tphi), 0.1e-12))


def test_foot_at_the_trough_ahead_of_the_rise():
    # the sweep of the model bench at ff on the loop's own loads, to -6 ps
    tphi = np.array([-59.96, -29.97, -19.96, -15.96, -11.96, -8.97, -5.97, -2.96]) * 1e-12
    delay = np.array([0.006, 0.168, 0.579, 0.860, 0.476, 0.295, 1.145, 2.791]) * 1e-12
    assert blocks.foot(tphi, delay) == pytest.approx(-29.97e-12)
    assert blocks.foot(tphi, delay, lock=-5.27e-12) == pytest.approx(-8.97e-12)
    assert blocks.foot(tphi, delay, lock=-17e-12) == pytest.approx(-29.97e-12)
    # a rise with no trough keeps the early rule
    rising = np.array([0.006, 0.168, 0.3, 0.35, 0.5, 0.9, 1.5, 2.8]) * 1e-12
    assert blocks.foot(tphi, rising, lock=-5.27e-12) == pytest.approx(-11.96e-12)
    with pytest.raises(ValueError):
        blocks.foot(tphi, delay, lock=-70e-12)


@pytest.mark.parametrize("passed, blocked, edge", [
    ([24, 30], [36], 33.0), ([24], [30, 36], 27.0), ([30, 24], [36], 33.0),
])
def test_phase_ok_window_edge(passed, blocked, edge):
    assert blocks.window_edge(passed, blocked) == pytest.approx(edge)


def test_phase_ok_window_edge_needs_both_sides():
    with pytest.raises(Exception):
        blocks.window_edge([24, 30, 36], [])
    with pytest.raises(Exception):
        blocks.window_edge([], [24, 30, 36])


def test_loop_filter_from_the_netlist():
    cells = (".subckt loop_filter vctrl vss\nR1 vctrl nz {8.4k*rscale}\nC1 nz vss {15p*cscale}\n"
             "C2 vctrl vss {0.95p*cscale}\nCw_nz nz vss {cwire}\n.ends\n")
    corner = {"rscale": 1.15, "cscale": 0.85, "cwire": 0.2e-15}
    values = blocks.loop_filter(corner, cells)
    assert values["r"] == pytest.approx(8.4e3 * 1.15)
    assert values["c1"] == pytest.approx(15e-12 * 0.85 + 0.2e-15)
    assert values["c2"] == pytest.approx(0.95e-12 * 0.85 + 0.2e-15)
    with pytest.raises(Exception):
        blocks.loop_filter(corner, "R1 a b 1k\n")


@pytest.mark.parametrize("step", [20e-12, -12e-12])
def test_step_response_starts_at_the_step(step):
    response = model.step_response(model.typical(), True, F_REF, step, 4)
    assert response[0] == pytest.approx(-step, abs=0.1e-12)
    assert abs(response[1]) < abs(response[0])


def first_correction(parameters, band, step=20e-12):
    """Detector error corrected in the cycle after the step: the change of D at the lock point
    plus the pump's charge through the filter and the band's fine gain."""
    point = model.lock_point(parameters, True, F_REF, band)
    vctrl, frequency = point["vctrl_v"], point["frequency_hz"]
    half = 1 / (2 * frequency)
    injection = (parameters.injection_delay(point["tphi_s"] + step, half)
                 - parameters.injection_delay(point["tphi_s"], half))
    _, current = parameters.pump_currents(vctrl, True)
    r, c1, c2 = parameters.filter_r_ohm, parameters.filter_c1_f, parameters.filter_c2_f
    tau = r * c1 * c2 / (c1 + c2)
    area = step * current * (PERIOD / (c1 + c2)
                             + c1 / (c2 * (c1 + c2)) * tau * (1 - math.exp(-PERIOD / tau)))
    return injection + parameters.fine_gain(band, vctrl) * area / frequency


def test_step_response_at_a_given_band():
    parameters = model.typical()
    middle = model.search_band(parameters, True, F_REF)
    corrections = []
    for band in (middle, middle + 1):
        response = model.step_response(parameters, True, F_REF, 20e-12, 2, band=band)
        corrections.append(response[1] - response[0])
        assert corrections[-1] == pytest.approx(first_correction(parameters, band), rel=0.05)
    # one code up locks near the window's bottom, where the fine gain is under half
    assert 4e-12 < corrections[1] < corrections[0] - 2.5e-12
    assert corrections[0] < 15e-12


@pytest.mark.parametrize("band", [-1, 32, 6.5, "6"])
def test_step_response_needs_a_code(band):
    with pytest.raises(ValueError):
        model.step_response(model.typical(), True, F_REF, 20e-12, 2, band=band)


def test_step_response_needs_lock():
    with pytest.raises(ValueError):
        model.step_response(model.typical(), True, F_REF, 20e-12, 2, band=25)


def test_pump_stops_at_the_rails():
    parameters = model.typical()
    band = model.search_band(parameters, True, F_REF)
    loop = model.Loop(parameters, True, F_REF, vctrl=0.6, bias_up=True)
    run(loop, band, 100, inj_en=False)
    assert 0.0 <= loop.state[0] <= parameters.supply_v


def test_every_oscillator_edge_is_recorded():
    _, band, loop, _ = quiet_lock(100)
    loop.edges = []
    run(loop, band, 5)
    assert len(loop.edges) == 80
    assert np.all(np.diff(loop.edges) > 0)


def test_deterministic_jitter_is_the_injection_sawtooth():
    # with the pump quiet the loop locks where D equals the detuning, and the injection takes
    # that out at one edge a reference cycle, so the TIE over 16 edges spans 15/16 of it
    _, band, loop, last = quiet_lock()
    detuning = PERIOD - 16 / last.frequency_hz
    assert model.deterministic_jitter(loop, band) == pytest.approx(15 / 16 * detuning,
                                                                   rel=0.02)


def test_deterministic_jitter_leaves_the_loop_alone():
    parameters = model.typical()
    point = model.lock_point(parameters, True, F_REF)
    before = (point["loop"].time, point["loop"].theta, point["loop"].edges)
    model.deterministic_jitter(point["loop"], point["band"])
    assert (point["loop"].time, point["loop"].theta, point["loop"].edges) == before


def test_lock_point_from_a_settled_start():
    parameters = model.typical()
    point = model.lock_point(parameters, True, F_REF)
    changed = dataclasses.replace(
        parameters, detector_zero_tphi_s=parameters.detector_zero_tphi_s + 1e-12,
        pump_dn_inj_a=[0.9 * current for current in parameters.pump_dn_inj_a])
    full = model.lock_point(changed, True, F_REF)
    short = model.lock_point(changed, True, F_REF, band=point["band"], cycles=300,
                             start=point["loop"])
    assert short["settled"] and full["settled"]
    assert short["tphi_s"] == pytest.approx(full["tphi_s"], abs=0.05e-12)
    assert abs(short["tphi_s"] - point["tphi_s"]) > 1e-12
    assert point["loop"].parameters is parameters


def test_lock_point_start_needs_its_band():
    parameters = model.typical()
    point = model.lock_point(parameters, True, F_REF)
    with pytest.raises(ValueError):
        model.lock_point(parameters, True, F_REF, start=point["loop"])


@pytest.mark.parametrize("up, dn, expected", [(40e-6, 44e-6, 4.0e-12), (44e-6, 40e-6, -4.0e-12),
                                              (40e-6, 40e-6, 0.0)])
def test_static_offset_sign_and_size(up, dn, expected):
    assert model.static_offset(up, dn, 40e-12) == pytest.approx(expected, abs=1e-18)


def test_balance_zero_between_the_bracketing_runs_in_either_order():
    skews = [0.0, 1e-12, 2e-12]
    charges = [-0.285e-15, -0.097e-15, 0.095e-15]
    assert blocks.balance_zero(skews, charges) == pytest.approx(1.505e-12, abs=0.001e-12)
    assert blocks.balance_zero(skews[::-1], charges[::-1]) == pytest.approx(1.505e-12,
                                                                          abs=0.001e-12)
    with pytest.raises(ValueError):
        blocks.balance_zero(skews, [0.1e-15, 0.2e-15, 0.3e-15])


def test_cycle_charge_counts_the_pulse_above_the_quiet_current_and_the_leak_over_the_period():
    time = np.linspace(0, blocks.BALANCE_STOP, 2301)
    leak = -4e-9
    pulse = np.where((time > 0.2e-9) & (time < 0.22e-9), 160e-6, 0.0)
    charge = blocks.cycle_charge(time, leak + pulse, 4e-9)
    assert charge == pytest.approx(160e-6 * 20e-12 + leak * 4e-9, rel=0.02)
    doubled = blocks.cycle_charge(time, leak + 2 * pulse, 4e-9)
    assert doubled - leak * 4e-9 == pytest.approx(2 * (charge - leak * 4e-9), rel=1e-6)
    with pytest.raises(Exception):
        blocks.cycle_charge(time[time > 0.3e-9], pulse[time > 0.3e-9], 4e-9)


def test_detector_offset_moves_the_settled_error():
    parameters = model.typical()
    before = model.lock_point(parameters, True, 250e6)
    moved = dataclasses.replace(parameters, detector_offset_s=1.5e-12)
    after = model.lock_point(moved, True, 250e6, band=before["band"], start=before["loop"])
    assert after["settled"]
    assert after["error_s"] - before["error_s"] == pytest.approx(1.5e-12, abs=0.15e-12)
