import math

import pytest

from tyrinjectclock import tuning


def test_fifty_steps_a_cycle():
    assert tuning.time_step(10e9) == pytest.approx(2e-12)
    assert tuning.time_step(8e9) == pytest.approx(2.5e-12)


def test_slow_bands_capped_at_four_ps():
    assert tuning.time_step(2e9) == pytest.approx(4e-12)
    assert tuning.time_step(5e9) == pytest.approx(4e-12)


def test_faster_means_finer():
    assert tuning.time_step(9e9) < tuning.time_step(6e9)


@pytest.mark.parametrize("bad", [0.0, -4e9, math.nan])
def test_no_step_without_a_frequency(bad):
    with pytest.raises(ValueError):
        tuning.time_step(bad)
