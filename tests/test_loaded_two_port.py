"""A loaded two-port's voltage gain and input reflection from its S-parameters (rfmeas.sparams),
against known answers: a resistive T-pad into a match and into an open, and an active two-port
solved by its Z-parameters (the port equations with the source's EMF and the load written out).
"""
import numpy as np
import pytest

from rfmeas import sparams

Z0 = 50.0


def pad_arms(loss_db):
    k = 10 ** (loss_db / 20)
    return Z0 * (k - 1) / (k + 1), Z0 * 2 * k / (k * k - 1), k


def test_pad_into_a_match_and_into_an_open():
    ra, rb, k = pad_arms(6.0)
    z = np.array([[[ra + rb, rb], [rb, ra + rb]]], dtype=complex)
    s = sparams.s_from_z(z, Z0)
    match = np.zeros(1)
    assert sparams.loaded_voltage_gain(s, match)[0] == pytest.approx(1 / k, abs=1e-12)
    assert abs(sparams.input_reflection(s, match)[0]) < 1e-12
    # open load: I1 = E / (z0 + ra + rb), V2 = rb I1, v_avail = E / 2; Zin = ra + rb
    gopen = np.ones(1)
    assert sparams.loaded_voltage_gain(s, gopen)[0] == pytest.approx(2 * rb / (Z0 + ra + rb), abs=1e-12)
    assert sparams.input_reflection(s, gopen)[0] == pytest.approx((ra + rb - Z0) / (ra + rb + Z0), abs=1e-12)


def test_active_two_port_against_its_port_equations():
    z = np.array([[[120 - 30j, 2 + 1j], [-900 + 400j, 300 + 80j]],
                  [[40 + 10j, -5j], [1500 - 200j, 60 - 20j]]], dtype=complex)
    zl = np.array([1000 / (1 + 1j * 2 * np.pi * 1.85e9 * 1000 * 200e-15), 75 - 40j])
    e = 2.0                                    # EMF, so v_avail = 1 V
    v2, zin = [], []
    for zk, zlk in zip(z, zl):
        # unknowns I1, I2: e = (z0 + z11) I1 + z12 I2 ;  0 = z21 I1 + (z22 + zl) I2
        a = np.array([[Z0 + zk[0, 0], zk[0, 1]], [zk[1, 0], zk[1, 1] + zlk]])
        i1, i2 = np.linalg.solve(a, [e, 0])
        v2.append(-zlk * i2)
        zin.append(zk[0, 0] + zk[0, 1] * i2 / i1)
    s = sparams.s_from_z(z, Z0)
    gl = sparams.gamma_from_z(zl, Z0)
    np.testing.assert_allclose(sparams.loaded_voltage_gain(s, gl), np.array(v2) / (e / 2), rtol=1e-10)
    np.testing.assert_allclose(sparams.input_reflection(s, gl), sparams.gamma_from_z(np.array(zin), Z0),
                               rtol=1e-10)
