"""S-parameters of one- and two-ports, and the two-port stability factors.

Conventions: reference impedance z0 (50 ohm), power waves; S-parameter arrays are shaped
(nfreq, 2, 2) for two-ports.
"""
import numpy as np

from . import MeasurementError


def gamma_from_port(v_port, v_avail):
    """Reflection at a port driven by a source of EMF 2*v_avail through z0.

    With v = v_avail*(1 + gamma), gamma = v/v_avail - 1; it holds for any z0.
    """
    return np.asarray(v_port) / np.asarray(v_avail) - 1.0


def gamma_from_z(z, z0=50.0):
    z = np.asarray(z, dtype=complex)
    return (z - z0) / (z + z0)


def s_from_z(z, z0=50.0):
    """Two-port S from Z (nfreq, 2, 2): S = (Z - z0 I)(Z + z0 I)^-1."""
    z = np.asarray(z, dtype=complex)
    eye = np.eye(2)
    return np.matmul(z - z0 * eye, np.linalg.inv(z + z0 * eye))


def s_from_y(y, z0=50.0):
    """Two-port S from Y (nfreq, 2, 2): S = (I - z0 Y)(I + z0 Y)^-1."""
    y = np.asarray(y, dtype=complex)
    eye = np.eye(2)
    return np.matmul(eye - z0 * y, np.linalg.inv(eye + z0 * y))


def db20(x):
    return 20.0 * np.log10(np.abs(x))


def rollett_k(s):
    """Rollett's K = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|), D = S11 S22 - S12 S21."""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasurementError("K is undefined where S12*S21 = 0 (a unilateral or open two-port)")
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)


def mu_factor(s):
    """Edwards-Sinsky mu (load side): (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|).

    mu > 1 alone is necessary and sufficient for unconditional stability.
    """
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def two_port_from_vectors(vectors):
    """The (nfreq, 2, 2) S array and frequency from an ngspice .sp raw file's vectors."""
    from .ngspice import vector
    f = np.real(vector(vectors, "frequency"))
    s = np.empty((len(f), 2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            s[:, i, j] = vector(vectors, f"s_{i + 1}_{j + 1}")
    return f, s


def loaded_voltage_gain(s, gamma_load):
    """Voltage gain V2 / v_avail of a two-port (nfreq, 2, 2) driven from a z0 source and loaded
    by a reflection gamma_load (nfreq,) at port 2, v_avail being half the source's EMF.

    With the source matched to z0, a1 = v_avail / sqrt(z0) whatever b1 is; a2 = gamma_load b2
    gives b2 = S21 a1 / (1 - S22 gamma_load), and V2 = sqrt(z0) (a2 + b2), so

        V2 / v_avail = S21 (1 + gamma_load) / (1 - S22 gamma_load)
    """
    s = np.asarray(s, dtype=complex)
    g = np.asarray(gamma_load, dtype=complex)
    return s[:, 1, 0] * (1 + g) / (1 - s[:, 1, 1] * g)


def input_reflection(s, gamma_load):
    """Reflection at port 1 of a two-port (nfreq, 2, 2) loaded by gamma_load (nfreq,) at port 2:
    S11 + S12 S21 gamma_load / (1 - S22 gamma_load)."""
    s = np.asarray(s, dtype=complex)
    g = np.asarray(gamma_load, dtype=complex)
    return s[:, 0, 0] + s[:, 0, 1] * s[:, 1, 0] * g / (1 - s[:, 1, 1] * g)
