"""Worst-case pickers fed unequal values, in both orders."""
import math

import pytest

from rfmeas import MeasurementError
from rfmeas.worst import worst_abs, worst_max, worst_min

CASES = [("tt", 0), ("ss_hot", 1), ("ff_cold", 1)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_min_picks_the_lowest_gain(order):
    values = dict([(("tt", 0), 16.2), (("ss_hot", 1), 12.4), (("ff_cold", 0), 17.9)][::order])
    assert worst_min(values) == (("ss_hot", 1), 12.4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_max_picks_the_highest_s11(order):
    values = dict([(("tt", 1), -14.0), (("ff_cold", 0), -8.3), (("ss_cold", 1), -11.0)][::order])
    assert worst_max(values) == (("ff_cold", 0), -8.3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_abs_picks_the_farthest_peak(order):
    values = dict([("ss_hot", -4.9), ("ff_cold", 4.1), ("tt", 0.2)][::order])
    assert worst_abs(values) == ("ss_hot", -4.9)


def test_pickers_refuse_empty_and_non_finite():
    for pick in (worst_min, worst_max, worst_abs):
        with pytest.raises(MeasurementError):
            pick({})
        with pytest.raises(MeasurementError):
            pick({"tt": 1.0, "ss_hot": math.nan})
        with pytest.raises(MeasurementError):
            pick({"tt": None})


def test_worst_within_takes_the_band_and_needs_its_edges():
    import numpy as np
    from rfmeas.worst import worst_within
    f = np.arange(1.70e9, 2.00e9 + 1, 5e6)
    y = -20 + ((f - 1.85e9) / 1e8) ** 2 * 10          # worst at the edges of any span
    y[0] = 0.0                                        # outside the band: must not be taken
    fw, yw = worst_within(f, y, 1.85e9, 50e6)
    assert fw in (1.80e9, 1.90e9) and yw == pytest.approx(-17.5)
    with pytest.raises(MeasurementError):
        worst_within(f[::3], y[::3], 1.85e9, 50e6 + 2e6)
