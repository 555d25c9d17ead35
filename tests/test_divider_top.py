import importlib.util
import pathlib

import numpy as np
import pytest

PATH = pathlib.Path(__file__).resolve().parents[1] / "benches/divider_top.py"
spec = importlib.util.spec_from_file_location("divider_top", PATH)
divider_top = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider_top)

PERIOD = 1 / 10.1e9
DELAY = 18e-12


def clock(cycles=200, start=0.3e-9):
    return start + PERIOD * np.arange(cycles)


def divided(ratio, first=3, count=10):
    """Rising divided edges a clock-to-output delay after every ratio-th clock edge."""
    return clock()[first + ratio * np.arange(count)] + DELAY


@pytest.mark.parametrize("ratio", [16, 12, 4])
def test_exact_count(ratio):
    counts = divider_top.clock_counts(clock(), divided(ratio))
    assert list(counts) == [ratio] * 9
    assert divider_top.exact(counts, ratio)


def test_wrong_ratio_fails():
    counts = divider_top.clock_counts(clock(), divided(12))
    assert not divider_top.exact(counts, 16)
    assert not divider_top.exact(counts, 6)
    assert not divider_top.exact(divider_top.clock_counts(clock(), divided(16)), 12)


def test_dropped_divided_edge():
    edges = np.delete(divided(16), 4)
    counts = divider_top.clock_counts(clock(), edges)
    assert list(counts) == [16, 16, 16, 32, 16, 16, 16, 16]
    assert not divider_top.exact(counts, 16)


def test_extra_divided_edge():
    edges = np.sort(np.append(divided(16), divided(16)[4] + 5 * PERIOD))
    counts = divider_top.clock_counts(clock(), edges)
    assert list(counts) == [16, 16, 16, 16, 5, 11, 16, 16, 16, 16]
    assert not divider_top.exact(counts, 16)


def test_swallowed_clock_edge():
    edges = divided(12)
    edges[5:] += PERIOD
    counts = divider_top.clock_counts(clock(), edges)
    assert list(counts) == [12, 12, 12, 12, 13, 12, 12, 12, 12]
    assert not divider_top.exact(counts, 12)


def test_too_few_periods():
    counts = divider_top.clock_counts(clock(), divided(16, count=4))
    assert list(counts) == [16] * 3
    assert not divider_top.exact(counts, 16)
    assert divider_top.exact(counts, 16, least=3)


@pytest.mark.parametrize("bad", [
    [],
    [1e-9],
    [2e-9, 1e-9, 3e-9],
    [1e-9, float("nan"), 3e-9],
    [[1e-9, 2e-9], [3e-9, 4e-9]],
    ["a", "b"],
])
def test_garbled_divided_edges(bad):
    with pytest.raises(ValueError):
        divider_top.clock_counts(clock(), bad)


def test_garbled_clock_edges():
    with pytest.raises(ValueError):
        divider_top.clock_counts(clock()[::-1], divided(16))
    with pytest.raises(ValueError):
        divider_top.clock_counts([], divided(16))


def test_divided_edges_outside_the_clock_record():
    with pytest.raises(ValueError):
        divider_top.clock_counts(clock()[20:], divided(16))
    with pytest.raises(ValueError):
        divider_top.clock_counts(clock()[:100], divided(16))
