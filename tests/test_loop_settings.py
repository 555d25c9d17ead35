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
    text = bench.deck({}, {"kit": "kit.sp"}, 5, 0.3, "0", "{vdd}", 1e-9, "loop")
    assert f"vratio ratio16 0 {pin}\n" in text


def test_reference_follows_the_setting(monkeypatch):
    bench = load(monkeypatch, ratio="16", reference="281.25")
    assert bench.TARGET == pytest.approx(4.5e9)
    source = bench.reference_source(1e-9, 0.7, 4, steps_at=2, step=20e-12)
    values = np.array([float(word) for word in source[4:-1].split()]).reshape(-1, 2)
    rising = values[1::4, 0] + 10e-12
    gaps = np.diff(rising)
    assert gaps[[0, 2, 3]] == pytest.approx(1 / 281.25e6, abs=1e-14)
    assert gaps[1] == pytest.approx(1 / 281.25e6 + 20e-12, abs=1e-14)


def test_block_runs_lengthen_only_below_the_sign_off_target():
    from tyrinjectclock import blocks

    assert blocks.run_length(0.6e-9, 4, blocks.TARGET) == 0.6e-9
    assert blocks.run_length(0.6e-9, 4, 4.5e9) == 0.6e-9
    assert blocks.run_length(0.6e-9, 4, 3.0e9) == pytest.approx(4 / 3.0e9)
    assert blocks.run_length(0.8e-9, 3.2, 3.375e9) == pytest.approx(3.2 / 3.375e9)
    assert blocks.run_length(0.8e-9, 1, 3.0e9) == 0.8e-9
