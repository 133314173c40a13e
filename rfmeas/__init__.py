"""rfmeas: piano-tank's measurement code.

Reads ngspice output strictly and turns it into the figures of the specification:
S-parameters and the Rollett K / Edwards-Sinsky mu factors, noise figure from .noise,
IIP3 from a two-tone spectrum, and worst-case picks over corners and bands.
"""

BAND_CENTRES_HZ = (1.85e9, 2.45e9)   # band 0 (cellular), band 1 (Bluetooth)


class MeasurementError(Exception):
    """Raised when ngspice output is missing, truncated or garbled, or a figure can't be formed."""
