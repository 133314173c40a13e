"""A cubic nonlinearity with an analytic IIP3, through the iip3 bench's own tone placement,
window and resampling (design review R5): it must read within 0.1 dB.

y = a1 x + a3 x^3 driven by two tones of amplitude A gives IM3 = (3/4) a3 A^3 and an input
intercept amplitude A_IP3 = sqrt((4/3) |a1 / a3|). x is the available voltage, so the intercept
in dBm is A_IP3^2 / (2 * 50 ohm).
"""
import math

import numpy as np
import pytest

from rfmeas import MeasurementError, twotone

PIN_DBM = -30.0          # the bench's level per tone


def nonuniform_time(t_end, max_step, seed):
    """A time grid like ngspice's: steps drawn between a fifth of max_step and max_step."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2 * max_step, max_step, size=int(1.7 * t_end / max_step) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= t_end + max_step]


def cubic_run(fc, iip3_dbm, seed=1, max_step=5e-12):
    a_ip3 = math.sqrt(2 * 50 * 1e-3 * 10 ** (iip3_dbm / 10))
    a1 = 4.0
    a3 = -(4.0 / 3.0) * a1 / a_ip3 ** 2
    amp = math.sqrt(2 * 50 * 1e-3 * 10 ** (PIN_DBM / 10))
    f1, f2, _, _ = twotone.tone_plan(fc)
    t = nonuniform_time(twotone.SETTLE_S + twotone.PERIODS * twotone.COMMON_PERIOD_S, max_step, seed)
    x = amp * (np.cos(2 * np.pi * f1 * t + 0.3) + np.cos(2 * np.pi * f2 * t + 1.1))
    return t, a1 * x + a3 * x ** 3


def analytic_reading(iip3_dbm):
    """What a two-tone test at PIN_DBM reads from the cubic: the tones carry the compression
    term, a1 A + (9/4) a3 A^3, against IM3 (3/4) |a3| A^3; far below the intercept it is the
    intercept itself."""
    ratio = 10 ** ((PIN_DBM - iip3_dbm) / 10)          # A^2 / A_IP3^2
    fund_over_a1a = 1 - 3 * ratio                       # 1 + (9/4)(a3/a1) A^2 with a3/a1 = -4/(3 A_IP3^2)
    im3_over_a1a = ratio
    return PIN_DBM + 10 * math.log10(fund_over_a1a / im3_over_a1a)   # half of 20 log10


@pytest.mark.parametrize("fc", [1.85e9, 2.45e9])
@pytest.mark.parametrize("iip3_dbm", [-12.0, -5.0, 5.0])
def test_cubic_reads_its_analytic_iip3(fc, iip3_dbm):
    t, y = cubic_run(fc, iip3_dbm)
    got = twotone.iip3(t, y, fc, PIN_DBM)["iip3_dbm"]
    assert got == pytest.approx(analytic_reading(iip3_dbm), abs=0.01)
    if iip3_dbm >= -5.0:        # 25 dB or more above the tones: the reading is the intercept
        assert got == pytest.approx(iip3_dbm, abs=0.1)


def test_tones_and_products_sit_on_bins_of_the_bench_window():
    window = twotone.PERIODS * twotone.COMMON_PERIOD_S
    for fc in (1.85e9, 2.45e9):
        for f in twotone.tone_plan(fc):
            assert abs(f * window - round(f * window)) < 1e-6


def test_one_beat_window_puts_the_tones_between_bins():
    # The review's failing case: a 20 ns window has 50 MHz bins, and fc -+ 25 MHz falls between.
    t, y = cubic_run(1.85e9, -5.0)
    with pytest.raises(MeasurementError):
        twotone._bin(1.85e9 - 25e6, 20e-9)


def test_window_beyond_the_transient_fails():
    t, y = cubic_run(1.85e9, -5.0)
    keep = t < twotone.SETTLE_S + 0.5 * twotone.PERIODS * twotone.COMMON_PERIOD_S
    with pytest.raises(MeasurementError):
        twotone.iip3(t[keep], y[keep], 1.85e9, PIN_DBM)
