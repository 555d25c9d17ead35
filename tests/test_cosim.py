import math

import pytest

from tyrinjectclock import cosim


def test_div4_edges_at_the_known_times():
    edges, phase = cosim.div4_edges(0.9, 16.0)
    assert phase == pytest.approx(4.9)
    times = [fraction for fraction, _ in edges]
    assert times == pytest.approx([0.025, 0.15, 0.275, 0.4, 0.525, 0.65, 0.775, 0.9])
    assert [level for _, level in edges] == [1, 0, 1, 0, 1, 0, 1, 0]


def test_div4_edges_count_a_quarter_of_the_oscillator():
    for cycles, rising in ((16.0, 4), (12.0, 3), (8.0, 2)):
        edges, _ = cosim.div4_edges(0.3, cycles)
        assert sum(level for _, level in edges) == rising


def test_div4_phase_carries_over_cycles():
    phase, rising = 0.0, 0
    for _ in range(48):
        edges, phase = cosim.div4_edges(phase, 15.3)
        rising += sum(level for _, level in edges)
    assert phase == pytest.approx(48 * 15.3 / 4)
    assert rising == math.floor(48 * 15.3 / 4)


def test_div4_edge_on_the_cycle_boundary_counts_once():
    first, phase = cosim.div4_edges(0.0, 4.0)
    second, _ = cosim.div4_edges(phase, 4.0)
    assert [f for f, level in first if level] == pytest.approx([1.0])
    assert [f for f, level in second if level] == pytest.approx([1.0])


def test_div4_stopped_oscillator_has_no_edges():
    assert cosim.div4_edges(0.7, 0.0) == ([], 0.7)


@pytest.mark.parametrize("bad", [-1.0, float("nan"), float("inf")])
def test_div4_rejects_a_garbled_count(bad):
    with pytest.raises(cosim.CosimError):
        cosim.div4_edges(0.0, bad)


def test_status_word_fields():
    word = 1 | 4 | (7 << 5)
    assert cosim.decode_status(word) == {"lock": 1, "lock_lost": 0, "band_fail": 1,
                                         "track_timeout": 0, "reference_lost": 0,
                                         "status_state": "locked"}
    assert cosim.decode_status(2 | 8 | 16 | (3 << 5)) == {
        "lock": 0, "lock_lost": 1, "band_fail": 0, "track_timeout": 1, "reference_lost": 1,
        "status_state": "fail"}


def test_status_state_field_has_three_bits():
    assert [cosim.decode_status(code << 5)["status_state"] for code in range(8)] == \
        ["idle", "bias", "search", "fail", "track", "settle", "qualify", "locked"]


def trace(locks, period=4e-9):
    return [{"cycle": k, "time_s": k * period, "lock": lock} for k, lock in enumerate(locks)]


def test_first_lock_measures_from_release():
    seconds, cycle = cosim.first_lock(trace([0, 0, 0, 1, 1, 0, 1]), 2e-9)
    assert cycle == 3
    assert seconds == pytest.approx(10e-9)


def test_first_lock_takes_the_earliest_in_either_order():
    assert cosim.first_lock(trace([0, 1, 0, 0, 1]), 0.0)[1] == 1
    assert cosim.first_lock(trace([0, 0, 0, 1, 0, 1]), 0.0)[1] == 3


def test_first_lock_ignores_lock_before_release():
    assert cosim.first_lock(trace([1, 0, 0, 1]), 6e-9)[1] == 3


def test_no_lock_is_none():
    assert cosim.first_lock(trace([0, 0, 0]), 0.0) == (None, None)


def test_results_read_pass_and_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="all">'
                    '<testcase name="good" classname="m"/>'
                    '<testcase name="bad" classname="m"><failure message="x"/></testcase>'
                    '<testcase name="broken" classname="m"><error message="y"/></testcase>'
                    '</testsuite></testsuites>')
    assert cosim.read_results(path) == {"good": True, "bad": False, "broken": False}


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite>", "<testsuites/>"])
def test_results_garbled_or_empty_fail(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(cosim.CosimError):
        cosim.read_results(path)


def test_results_missing_fail(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.read_results(tmp_path / "absent.xml")
