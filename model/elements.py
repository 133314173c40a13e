"""The model's elements: two-terminal admittances, transconductances and noise currents between
the amplifier's nodes, each with the equation of its frequency dependence.

Nodes are named; "vss" is the reference (every bench measures from the chip's vss). An element's
stamp adds its admittance to a nodal matrix over the model's nodes.
"""
from dataclasses import dataclass

import numpy as np

K_BOLTZMANN = 1.380649e-23
T0 = 290.0                   # IEEE noise reference temperature, K


@dataclass(frozen=True)
class Parallel:
    """G in parallel with C: y = G + jwC (resistors, capacitors, a device's conductances)."""
    name: str
    a: str
    b: str
    g: float                 # S
    c: float                 # F

    def y(self, w):
        return self.g + 1j * w * self.c


@dataclass(frozen=True)
class Series:
    """R in series with C: y = 1 / (R + 1/(jwC)) (Rf with Cc, Rcg with Cmos, the decoupling)."""
    name: str
    a: str
    b: str
    r: float                 # ohm
    c: float                 # F

    def y(self, w):
        return 1.0 / (self.r + 1.0 / (1j * w * self.c))


@dataclass(frozen=True)
class Coil:
    """The lumped coil: L in series with Rs, shunted by Rp."""
    name: str
    a: str
    b: str
    l: float                 # H
    rs: float                # ohm
    rp: float                # ohm

    def y(self, w):
        return 1.0 / (self.rs + 1j * w * self.l) + 1.0 / self.rp


@dataclass(frozen=True)
class SeriesRL:
    """R in series with L: y = 1 / (R + jwL) (a bond wire)."""
    name: str
    a: str
    b: str
    r: float
    l: float

    def y(self, w):
        return 1.0 / (self.r + 1j * w * self.l)


@dataclass(frozen=True)
class Gm:
    """A transconductance: the current leaving node `out` towards vss is (gm + jwCm) v(ctrl).
    Cm is the charge model's transcapacitance (a MOS device's Cdg is not its Cgd)."""
    name: str
    out: str
    ctrl: str
    gm: float                # S
    cm: float = 0.0          # F

    def y(self, w):
        return self.gm + 1j * w * self.cm


@dataclass(frozen=True)
class Noise:
    """One noise source of the amplifier (white over the sweep): the currents it drives into the
    model's nodes (towards vss), as amplitudes in A/sqrt(Hz) of one unit noise, so that a
    resistor between a and b is {a: sqrt(4kT/R), b: -sqrt(4kT/R)}."""
    name: str
    currents: tuple          # ((node, amplitude), ...)

    @staticmethod
    def between(name, a, b, psd):
        """A noise current psd (A^2/Hz) from node b through the element into node a."""
        amp = float(np.sqrt(psd))
        return Noise(name, ((a, amp),) + (((b, -amp),) if b != "vss" else ()))

    @property
    def psd(self):
        return float(max(abs(x) for _, x in self.currents) ** 2)


def stamp(y, index, element, w):
    """Add an element's admittance at angular frequencies w to the nodal matrices y[:, n, n]."""
    v = element.y(w)
    if isinstance(element, Gm):
        i, j = index.get(element.out), index.get(element.ctrl)
        if i is not None and j is not None:
            y[:, i, j] += v
        return
    i, j = index.get(element.a), index.get(element.b)
    if i is not None:
        y[:, i, i] += v
    if j is not None:
        y[:, j, j] += v
    if i is not None and j is not None:
        y[:, i, j] -= v
        y[:, j, i] -= v


def thermal(t_kelvin, g):
    """Johnson-Nyquist current density of a conductance g at t: 4kTg, A^2/Hz."""
    return 4 * K_BOLTZMANN * t_kelvin * g
