"""IIP3 from a two-tone transient.

The tones sit at fc -+ 25 MHz, so both tones and the third-order products 2f1-f2 and 2f2-f1 are
whole multiples of 25 MHz: one common period is 40 ns. The spectrum is taken over a whole number
of common periods (the bench: one, 40 ns) after the settling time (the bench: 200 ns from the
operating point), on a uniform grid resampled
from ngspice's own time points by a cubic spline, with a rectangular window. Every tone and
product then falls on a bin and nothing leaks (design review R5).

    IIP3 = P_in + (P_fund - P_IM3) / 2      (dB; P_in per tone, available from the source)

P_fund is the mean of the two tones' output powers and P_IM3 the larger of the two products',
so a lopsided spectrum reads the lower intercept.
"""
import numpy as np
from scipy.interpolate import CubicSpline

from . import MeasurementError

TONE_OFFSET_HZ = 25e6
COMMON_PERIOD_S = 40e-9
PERIODS = 1
SETTLE_S = 200e-9


def tone_plan(fc):
    """The bench's tones and products for a centre fc (Hz): f1, f2, 2f1-f2, 2f2-f1."""
    f1, f2 = fc - TONE_OFFSET_HZ, fc + TONE_OFFSET_HZ
    return f1, f2, 2 * f1 - f2, 2 * f2 - f1


def dbm_from_vpk(vpk, r=50.0):
    """Power in dBm of a tone of peak voltage vpk across r (available power when vpk is v_avail)."""
    return 10.0 * np.log10(np.asarray(vpk) ** 2 / (2 * r) / 1e-3)


def spectrum(t, v, t_start, window_s, points):
    """Single-sided amplitude spectrum over [t_start, t_start + window_s), uniformly resampled."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4:
        raise MeasurementError("time and signal must be equal 1-D arrays of 4 points or more")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time points must increase strictly")
    t_end = t_start + window_s
    if t[0] > t_start or t[-1] < t_end:
        raise MeasurementError(
            f"the transient covers {t[0]:.3e}..{t[-1]:.3e} s, not the window {t_start:.3e}..{t_end:.3e} s")
    grid = t_start + np.arange(points) * (window_s / points)
    y = CubicSpline(t, v)(grid)
    amp = np.abs(np.fft.rfft(y)) / points
    amp[1:] *= 2.0
    freqs = np.fft.rfftfreq(points, d=window_s / points)
    return freqs, amp


def _bin(f, window_s):
    k = f * window_s
    if abs(k - round(k)) > 1e-6:
        raise MeasurementError(f"{f:.6e} Hz falls between bins of a {window_s:.3e} s window")
    return int(round(k))


def iip3(t, v, fc, pin_dbm, t_start=SETTLE_S, periods=PERIODS, points=None):
    """IIP3 in dBm from the output waveform v(t) of a two-tone test at centre fc.

    pin_dbm is the available input power of each tone. Returns a dict with iip3_dbm, the
    output tones' and products' amplitudes and the IM3 level in dBc.
    """
    window = periods * COMMON_PERIOD_S
    f1, f2, f3l, f3h = tone_plan(fc)
    if points is None:
        # At least 8 points per period of the highest product, rounded up to a power of two.
        points = int(2 ** np.ceil(np.log2(8 * f3h * window)))
    freqs, amp = spectrum(t, v, t_start, window, points)
    bins = [_bin(f, window) for f in (f1, f2, f3l, f3h)]
    if max(bins) >= len(amp):
        raise MeasurementError("the resampled grid is too coarse for the products")
    a1, a2, a3l, a3h = (amp[b] for b in bins)
    fund = 0.5 * (a1 + a2)
    im3 = max(a3l, a3h)
    if fund <= 0 or im3 <= 0:
        raise MeasurementError("a tone or product reads zero")
    dbc = 20 * np.log10(im3 / fund)
    return {
        "iip3_dbm": float(pin_dbm - dbc / 2.0),
        "im3_dbc": float(dbc),
        "tone_amplitudes": (float(a1), float(a2)),
        "im3_amplitudes": (float(a3l), float(a3h)),
    }
