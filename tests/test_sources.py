import os
import pathlib
import subprocess

import numpy as np
import pytest

from tyrinjectclock import measure, ngspice
from tyrinjectclock.sources import Clock, Edges

PERIOD = 4e-9
VDD = 0.7


def edges(clock, stop, rising=True, step=0.5e-12):
    time = np.arange(0, stop, step)
    return measure.edges(time, clock.value(time, VDD), VDD / 2, rising=rising)


def test_rising_edges_fall_on_the_period():
    clock = Clock(250e6, 1.3e-9)
    found = edges(clock, 6 * PERIOD)
    assert np.allclose(found, 1.3e-9 + PERIOD * np.arange(len(found)), atol=0.05e-12)
    assert len(found) == 6


def test_duty_sets_the_falling_edge():
    for duty in (0.45, 0.55):
        clock = Clock(250e6, 1e-9, duty=duty)
        rise, fall = edges(clock, 3 * PERIOD), edges(clock, 3 * PERIOD, rising=False)
        high = fall[fall > rise[0]][0] - rise[0]
        assert high == pytest.approx(duty * PERIOD, abs=0.1e-12)


def test_edge_is_the_ten_to_ninety_time():
    for edge in (30e-12, 15e-12):
        clock = Clock(250e6, 1e-9, edge=edge)
        time = np.arange(0.8e-9, 1.2e-9, 0.05e-12)
        wave = clock.value(time, VDD)
        low = measure.edges(time, wave, 0.1 * VDD)[0]
        high = measure.edges(time, wave, 0.9 * VDD)[0]
        assert high - low == pytest.approx(edge, rel=0.02)


def test_steps_move_the_edges_after_them():
    clock = Clock(250e6, 1e-9, steps=((3, 20e-12), (5, -4e-12)))
    found = edges(clock, 8 * PERIOD)
    expected = clock.rising_edges(len(found))
    assert np.allclose(found, expected, atol=0.05e-12)
    assert expected[3] - expected[2] == pytest.approx(PERIOD + 20e-12)
    assert expected[5] - expected[4] == pytest.approx(PERIOD - 4e-12)


@pytest.mark.parametrize("options", [dict(duty=0.0), dict(duty=1.2), dict(edge=0.0),
                                     dict(edge=1e-9), dict(steps=((0, 1e-12),)),
                                     dict(steps=((4, 1e-12), (2, 1e-12))),
                                     dict(steps=((2, 2e-9),))])
def test_garbled_settings_fail(options):
    with pytest.raises(ValueError):
        Clock(250e6, 1e-9, **options)


def test_ngspice_expression_matches(tmp_path):
    clock = Clock(281.25e6, 0.7e-9, duty=0.45, steps=((2, 20e-12),))
    deck = "\n".join(["source", clock.source("ref", "ref", VDD), "rload ref 0 1meg",
                      ".tran 1p 12n", ".control", "run", "wrdata out.txt v(ref)", ".endc",
                      ".end"])
    (tmp_path / "deck.sp").write_text(deck + "\n")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True)
    time, (wave,) = ngspice.read_table(tmp_path / "out.txt", 1)
    found = measure.edges(time, wave, VDD / 2)
    assert np.allclose(found, clock.rising_edges(len(found)), atol=0.3e-12)


def test_single_edges_cross_at_their_times():
    pulse = Edges((100e-12, 140e-12), edge=16e-12)
    time = np.arange(0, 300e-12, 0.05e-12)
    wave = pulse.value(time, VDD)
    assert measure.edges(time, wave, VDD / 2) == pytest.approx([100e-12], abs=0.01e-12)
    assert measure.edges(time, wave, VDD / 2, rising=False) == pytest.approx([140e-12],
                                                                             abs=0.01e-12)
    low = measure.edges(time, wave, 0.1 * VDD)[0]
    high = measure.edges(time, wave, 0.9 * VDD)[0]
    assert high - low == pytest.approx(16e-12, rel=0.01)
    assert wave[0] == pytest.approx(0, abs=1e-6) and wave[-1] == pytest.approx(0, abs=1e-6)


def test_high_start_falls_first_and_after_moves_every_edge():
    pulse = Edges((50e-12, 90e-12), edge=2.4e-12, high=True)
    time = np.arange(0, 200e-12, 0.01e-12)
    wave = pulse.value(time, VDD, after=30e-12)
    assert wave[0] == pytest.approx(VDD)
    assert measure.edges(time, wave, VDD / 2, rising=False) == pytest.approx([80e-12],
                                                                             abs=0.01e-12)
    assert measure.edges(time, wave, VDD / 2) == pytest.approx([120e-12], abs=0.01e-12)


@pytest.mark.parametrize("options", [dict(times=()), dict(times=(1e-9, 0.5e-9)),
                                     dict(times=(1e-9, 1.03e-9)), dict(times=(float("nan"),)),
                                     dict(times=(1e-9,), edge=0.0),
                                     dict(times=(1e-9,), after="t ref")])
def test_garbled_edges_fail(options):
    with pytest.raises(ValueError):
        Edges(**{"edge": 20e-12, **options})


def test_ngspice_edges_match(tmp_path):
    pulse = Edges((0.3e-9, 0.5e-9), edge=16e-12, high=True, after="shift")
    deck = "\n".join(["edges", ".param shift=0.2n", pulse.source("src", "src", VDD),
                      "rload src 0 1meg", ".tran 1p 1.2n", ".control", "run",
                      "wrdata out.txt v(src)", ".endc", ".end"])
    (tmp_path / "deck.sp").write_text(deck + "\n")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True)
    time, (wave,) = ngspice.read_table(tmp_path / "out.txt", 1)
    assert measure.edges(time, wave, VDD / 2, rising=False) == pytest.approx([0.5e-9],
                                                                             abs=0.1e-12)
    assert measure.edges(time, wave, VDD / 2) == pytest.approx([0.7e-9], abs=0.1e-12)


def test_alterparam_moves_the_edges_between_runs(tmp_path):
    # the injection sweep and the detector deck move their edges this way, one run a setting
    pulse = Edges((0.1e-9,), edge=32e-12, after="shift")
    runs = []
    for index, shift in enumerate((0.2e-9, -0.05e-9)):
        runs += [f"alterparam shift={shift:g}", "reset", "run", f"wrdata out{index}.txt v(src)",
                 "destroy all"]
    deck = "\n".join(["edges", ".param shift=0", pulse.source("src", "src", VDD),
                      "rload src 0 1meg", ".tran 1p 0.6n", ".control", *runs, ".endc", ".end"])
    (tmp_path / "deck.sp").write_text(deck + "\n")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True)
    for index, expected in enumerate((0.3e-9, 0.05e-9)):
        time, (wave,) = ngspice.read_table(tmp_path / f"out{index}.txt", 1)
        assert measure.edges(time, wave, VDD / 2) == pytest.approx([expected], abs=0.1e-12)
