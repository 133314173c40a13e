"""Noise factor from ngspice .noise output, with the source referred to 290 K.

The IEEE definition takes the source at T0 = 290 K whatever the circuit's temperature. ngspice
simulates the source resistor at some temperature of its own (the circuit's, or what an
instance temperature makes of it), so this code never assumes that temperature: it removes the
source's simulated contribution from the total output noise and divides what is left by the
output noise that the source would make at 290 K, formed from the noise gain:

    F = 1 + (N_out - N_src,sim - N_excluded) / (4 k T0 Rs |H|^2),   |H|^2 = N_out / N_in

where N_out (onoise_spectrum^2) and N_in (inoise_spectrum^2) are ngspice's output and
input-referred densities for an input source that is the source's EMF, and N_excluded the
contributions that the figure leaves out (the load: the mixer's own noise is the mixer's).
"""
import numpy as np

from . import MeasurementError

K_BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_factor(onoise_total, inoise_total, onoise_source, rs, onoise_excluded=()):
    """Noise factor F (linear) at each frequency point; densities in V/sqrt(Hz)."""
    n_out = np.asarray(onoise_total, dtype=float) ** 2
    n_in = np.asarray(inoise_total, dtype=float) ** 2
    if np.any(n_in <= 0) or np.any(n_out <= 0):
        raise MeasurementError("noise densities must be positive")
    h2 = n_out / n_in
    n_src = np.asarray(onoise_source, dtype=float) ** 2
    n_rest = n_out - n_src - sum(np.asarray(x, dtype=float) ** 2 for x in onoise_excluded)
    if np.any(n_rest < -1e-9 * n_out):
        raise MeasurementError("the contributions removed exceed the total output noise")
    return 1.0 + np.maximum(n_rest, 0.0) / (4 * K_BOLTZMANN * T0 * rs * h2)


def nf_db(f):
    return 10.0 * np.log10(f)


def shares(contributions, groups, rs, h2):
    """F-1 shares: {group: sum of contributions^2 over matching names / (4kT0 Rs |H|^2)}.

    contributions: {vector name: density}; groups: {group: predicate(name) -> bool}. A name that
    no group takes goes to 'other', so the shares add up to F - 1 (less what the caller removed).
    """
    out = {g: 0.0 for g in groups}
    out["other"] = 0.0
    ref = 4 * K_BOLTZMANN * T0 * rs * h2
    for name, dens in contributions.items():
        share = float(np.asarray(dens, dtype=float).ravel()[0]) ** 2 / ref
        for g, take in groups.items():
            if take(name):
                out[g] += share
                break
        else:
            out["other"] += share
    return out
