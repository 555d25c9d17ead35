import importlib.util
import pathlib
import re

import numpy as np
import pytest

BENCH = pathlib.Path(__file__).resolve().parents[1] / "benches/loop.py"


def load(monkeypatch, ratio=None, reference=None):
    """The loop bench as a module, read with LOOP_RATIO and LOOP_FREF as given."""
    for name, value in (("LOOP_RATIO", ratio), ("LOOP_FREF", reference)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    spec = importlib.util.spec_from_file_location("loop_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def bench(monkeypatch):
    return load(monkeypatch)


def test_sign_off_setting_by_default(bench):
    assert bench.settings({}) == (16, 250e6)
    assert bench.settings({"LOOP_RATIO": "", "LOOP_FREF": " "}) == (16, 250e6)
    assert (bench.RATIO, bench.F_REF, bench.TARGET) == (16, 250e6, 4.0e9)


@pytest.mark.parametrize("ratio, reference, expected", [
    ("12", "250", (12, 250e6)),
    ("16", "281.25", (16, 281.25e6)),
    (" 12 ", "281.250", (12, 281.25e6)),
    ("16", "250.0", (16, 250e6)),
])
def test_known_settings(bench, ratio, reference, expected):
    assert bench.settings({"LOOP_RATIO": ratio, "LOOP_FREF": reference}) == expected


@pytest.mark.parametrize("environment, named", [
    ({"LOOP_RATIO": "8"}, "LOOP_RATIO='8'"),
    ({"LOOP_RATIO": "sixteen"}, "LOOP_RATIO='sixteen'"),
    ({"LOOP_RATIO": "16.0"}, "LOOP_RATIO='16.0'"),
    ({"LOOP_FREF": "300"}, "LOOP_FREF='300'"),
    ({"LOOP_FREF": "250e6"}, "LOOP_FREF='250e6'"),
    ({"LOOP_FREF": "nan"}, "LOOP_FREF='nan'"),
])
def test_unknown_settings_fail_by_name(bench, environment, named):
    with pytest.raises(ValueError, match=re.escape(named)):
        bench.settings(environment)


def test_unknown_setting_stops_the_bench(monkeypatch):
    with pytest.raises(SystemExit, match="must be 12 or 16"):
        load(monkeypatch, ratio="24")


@pytest.mark.parametrize("ratio, pin", [("12", "{vdd*0}"), ("16", "{vdd*1}")])
def test_ratio_pin_follows_the_ratio(monkeypatch, ratio, pin):
    bench = load(monkeypatch, ratio=ratio)
    text = bench.deck({}, "cells.sp", 5, 0.3, 0.29, "breference reference 0 v=0", 1e-9, "loop")
    assert f"vratio ratio16 0 {pin}\n" in text


def test_deck_has_no_kit_cell_no_breakpoint_and_no_shunt(bench):
    clock = bench.reference_clock(1e-9, ((2, 20e-12),))
    text = bench.deck({}, "cells.sp", 5, 0.3, 0.29, bench.reference_line(clock, 0.7), 1e-9,
                      "loop")
    assert "cshunt" not in text
    assert "ASAP7" not in text
    assert not re.search(r"\b(pwl|pulse)\s*\(", text, re.I)
    assert ".param start=0.30000 start_nz=0.29000" in text
    assert "v(xdut.xloop_filter.nz)={start_nz}" in text
    assert "v(xdut.xdivider.first)=0" in text


def test_reference_follows_the_setting(monkeypatch):
    bench = load(monkeypatch, ratio="16", reference="281.25")
    assert bench.TARGET == pytest.approx(4.5e9)
    clock = bench.reference_clock(1e-9, ((2, 20e-12),))
    gaps = np.diff(clock.rising_edges(5))
    assert gaps[[0, 2, 3]] == pytest.approx(1 / 281.25e6, abs=1e-14)
    assert gaps[1] == pytest.approx(1 / 281.25e6 + 20e-12, abs=1e-14)


def test_reference_is_low_before_its_first_edge(bench):
    from tyrinjectclock.sources import GATE_WIDTH
    from tyrinjectclock import measure

    clock = bench.reference_clock(9e-9)
    gate = float(re.search(r"tanh\(\(time([-+][0-9.e+-]+)\)", bench.reference_line(clock, 0.7))
                 .group(1))
    time = np.arange(0, 20e-9, 0.5e-12)
    wave = 0.5 * (1 + np.tanh((time + gate) / GATE_WIDTH)) * clock.value(time, 0.7)
    rising = measure.edges(time, wave, 0.35)
    assert wave[time < 8.8e-9].max() < 0.01
    assert rising[0] == pytest.approx(9e-9, abs=0.05e-12)
    assert np.diff(rising) == pytest.approx(bench.PERIOD, abs=0.05e-12)


def test_reference_shape_from_the_environment(bench):
    assert bench.shape({}) == (0.5, pytest.approx(20e-12))
    assert bench.shape({"LOOP_DUTY": "45", "LOOP_EDGE": "30"}) == (0.45, pytest.approx(30e-12))
    for environment, named in (({"LOOP_DUTY": "0.45"}, "LOOP_DUTY='0.45'"),
                               ({"LOOP_DUTY": "70"}, "LOOP_DUTY='70'"),
                               ({"LOOP_EDGE": "nan"}, "LOOP_EDGE='nan'"),
                               ({"LOOP_EDGE": "fast"}, "LOOP_EDGE='fast'")):
        with pytest.raises(ValueError, match=re.escape(named)):
            bench.shape(environment)


def test_first_cycle_correction_reads_the_second_step(bench):
    second = bench.STEP_SETTLE + bench.SECOND_AFTER
    errors = np.full(second + bench.SECOND_CYCLES, 0.5e-12)
    errors[bench.STEP_SETTLE:] -= 20e-12 * 0.5 ** np.arange(errors.size - bench.STEP_SETTLE)
    errors[second] -= 4e-12
    errors[second + 1] -= 1.2e-12
    drift = 0.3e-12 * np.arange(errors.size)
    for errors in (errors, errors + drift):
        _, correction = bench.corrections(errors, second)
        assert correction == pytest.approx(0.7, abs=0.02)


def test_model_preset_is_settled_after_the_pull_in(bench):
    from tyrinjectclock import model

    parameters = model.typical()
    code = model.search_band(parameters, True, 250e6)
    point, state, miss = bench.model_start(parameters, code)
    assert abs(miss) < 0.02e-3
    # the same start from the settled state itself leaves the pull-in's charge on C1
    settled = point["loop"].state
    assert abs(state[1] - settled[1]) > 0.3e-3
    samples = bench.model_cycles(bench.early_loop(parameters, state), code, bench.CYCLES)
    last = np.array([sample.error_s for sample in samples[-4:]])
    assert np.all(np.abs(last - point["error_s"]) < 0.3e-12)


def test_model_loop_share_comes_from_the_pump(bench):
    from tyrinjectclock import model

    parameters = model.typical()
    code = model.search_band(parameters, True, 250e6)
    point = model.lock_point(parameters, True, 250e6, band=code)
    modelled, injected = bench.model_steps(parameters, point["loop"], code)
    second = bench.STEP_SETTLE + bench.SECOND_AFTER
    assert len(modelled) == second + bench.SECOND_CYCLES
    assert np.allclose(modelled[:second], injected[:second])
    _, both = bench.corrections(modelled, second)
    _, alone = bench.corrections(injected, second)
    assert 0 < alone < both < 1


def test_sides_of_the_model_give_back_its_settled_point(bench):
    from tyrinjectclock import lock_point, model

    parameters = model.typical()
    code = model.search_band(parameters, True, 250e6)
    point, state, _ = bench.model_start(parameters, code)
    moved = bench.side_loop(parameters, point, code, bench.PROBE)[1].tphi_s - point["tphi_s"]
    side = bench.PROBE * bench.SIDE / abs(moved)
    runs = []
    for loop, cycles, first in ((bench.early_loop(parameters, [v - side for v in state]),
                                 bench.CYCLES, bench.CYCLES - bench.MEASURED - 1),
                                (bench.side_loop(parameters, point, code, side)[0],
                                 bench.STEP_SETTLE, bench.SETTLE_FROM)):
        levels, tphi = [], []
        for _ in range(cycles):
            levels.append(loop.state[1])
            tphi.append(bench.model_cycles(loop, code, 1)[0].tphi_s)
        rate, level = lock_point.drift(levels[first:])
        runs.append((level, rate, np.mean(tphi[first:-1])))
    assert runs[0][2] < point["tphi_s"] - 1e-12 < point["tphi_s"] + 1e-12 < runs[1][2]
    settled, pole = lock_point.settled_point(runs[0][:2], runs[1][:2])
    assert settled == pytest.approx(point["loop"].state[1], abs=0.1e-3)
    assert pole == pytest.approx(bench.slowest_pole(parameters, point, code), abs=0.003)
    tphi = lock_point.at_point((runs[0][0], runs[0][2]), (runs[1][0], runs[1][2]), settled)
    assert tphi == pytest.approx(point["tphi_s"], abs=0.3e-12)


def test_model_moved_to_a_vctrl_settles_there(bench):
    from tyrinjectclock import model

    parameters = model.typical()
    code = model.search_band(parameters, True, 250e6)
    point = model.lock_point(parameters, True, 250e6, band=code)
    moved, moved_point = bench.at_vctrl(parameters, point, code, point["vctrl_v"] - 4e-3)
    assert moved_point["vctrl_v"] == pytest.approx(point["vctrl_v"] - 4e-3, abs=0.2e-3)
    assert moved_point["tphi_s"] == pytest.approx(point["tphi_s"], abs=0.2e-12)


def test_block_runs_lengthen_only_below_the_sign_off_target():
    from tyrinjectclock import blocks

    assert blocks.run_length(0.6e-9, 4, blocks.TARGET) == 0.6e-9
    assert blocks.run_length(0.6e-9, 4, 4.5e9) == 0.6e-9
    assert blocks.run_length(0.6e-9, 4, 3.0e9) == pytest.approx(4 / 3.0e9)
    assert blocks.run_length(0.8e-9, 3.2, 3.375e9) == pytest.approx(3.2 / 3.375e9)
    assert blocks.run_length(0.8e-9, 1, 3.0e9) == 0.8e-9
