"""Worst-case picks over corners, bands and samples.

Each picker takes a mapping {label: value} (a label such as ('ss_hot', 'band 1')) and returns
(label, value) of the worst entry for a row with a lower bound (worst_min) or an upper bound
(worst_max). Ties go to the first label in the mapping's order. Non-finite values fail.
"""
import math

import numpy as np

from . import MeasurementError


def _checked(values):
    items = list(values.items())
    if not items:
        raise MeasurementError("no values to pick from")
    for label, value in items:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{label}: not a finite figure: {value!r}")
    return items


def _pick(values, worse):
    """The entry that is worse than every entry before it; ties keep the first."""
    items = _checked(values)
    best = items[0]
    for item in items[1:]:
        if worse(item[1], best[1]):
            best = item
    return best


def worst_min(values):
    """The least value: the worst for a row with a minimum (gain, K, IIP3)."""
    return _pick(values, lambda a, b: a < b)


def worst_max(values):
    """The greatest value: the worst for a row with a maximum (S11, NF, peak error)."""
    return _pick(values, lambda a, b: a > b)


def worst_abs(values):
    """The value farthest from zero: the worst for a two-sided error such as a peak offset."""
    return _pick(values, lambda a, b: abs(a) > abs(b))


def worst_within(freqs, values, fc, half_span):
    """(frequency, value) of the greatest value within fc -+ half_span (the worst S11 of a band).

    The sweep must hold points at both edges of the span, so that the edges are not guessed.
    """
    f = np.asarray(freqs, dtype=float)
    y = np.asarray(values, dtype=float)
    edges = []
    for edge in (fc - half_span, fc + half_span):
        k = int(np.argmin(np.abs(f - edge)))
        if abs(f[k] - edge) > 1e-6 * fc:
            raise MeasurementError(f"the sweep has no point at {edge:.6e} Hz")
        edges.append(k)
    lo, hi = sorted(edges)
    k = lo + int(np.argmax(y[lo:hi + 1]))
    return float(f[k]), float(y[k])
