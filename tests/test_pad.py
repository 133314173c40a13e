"""A resistive pad whose S21, S11 and noise figure equal its loss (measurement code, known answers).

The pad goes through ngspice and through the benches' own code: the .sp reader and K/mu of
rfmeas, and the noise bench's port and post script (design review R6: the source is referred to
290 K whatever the circuit's temperature, so a pad at T reads F = 1 + (L - 1) T / 290).
"""
import math
import subprocess
import sys

import numpy as np
import pytest
import skrf

from conftest import ROOT, pad_noise_deck, run_ngspice
from rfmeas import ngspice, sparams

LOSS_DB = 6.0


def pad_z(loss_db, z0=50.0):
    k = 10 ** (loss_db / 20)
    ra = z0 * (k - 1) / (k + 1)
    rb = z0 * 2 * k / (k * k - 1)
    z = np.array([[ra + rb, rb], [rb, ra + rb]], dtype=complex)
    return z[None, :, :]


def test_pad_sparams_equal_its_loss_and_agree_with_skrf():
    z = pad_z(LOSS_DB)
    s = sparams.s_from_z(z)
    assert sparams.db20(s[0, 1, 0]) == pytest.approx(-LOSS_DB, abs=1e-9)
    assert abs(s[0, 0, 0]) < 1e-12
    np.testing.assert_allclose(s, skrf.network.z2s(z, 50.0), atol=1e-12)
    y = np.linalg.inv(z)
    np.testing.assert_allclose(sparams.s_from_y(y), skrf.network.y2s(y, 50.0), atol=1e-12)


SP_DECK = """* pad through .sp
.param Ldb={loss}
.include {ROOT}/tests/cases/pad.inc
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
set filetype=ascii
sp dec 10 1e8 1e10
write sp.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
"""


def sp_of_pad(tmp_path, loss=LOSS_DB):
    run_ngspice(SP_DECK.replace("{loss}", str(loss)), tmp_path)
    return tmp_path / "sp.raw"


def test_pad_through_ngspice_sp(tmp_path):
    _, vec = ngspice.read_raw(sp_of_pad(tmp_path))
    f, s = sparams.two_port_from_vectors(vec)
    np.testing.assert_allclose(sparams.db20(s[:, 1, 0]), -LOSS_DB, atol=1e-6)
    assert np.all(sparams.db20(s[:, 0, 0]) < -80)
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=50)
    np.testing.assert_allclose(sparams.rollett_k(s), net.stability, rtol=1e-9)
    loss = 10 ** (LOSS_DB / 10)
    k_pad = (loss + 1 / loss) / 2        # S11 = S22 = 0, S21 = S12 = 1/sqrt(L)
    np.testing.assert_allclose(sparams.rollett_k(s), k_pad, rtol=1e-6)
    assert np.all(sparams.mu_factor(s) > 1)


def test_k_and_mu_of_an_active_two_port_against_skrf():
    # A potentially unstable two-port (|S21| large, feedback S12): K and mu both below 1.
    s = np.array([[[0.8 * np.exp(-0.5j), 0.2 * np.exp(1.0j)], [4.0 * np.exp(2.0j), 0.7 * np.exp(-1.2j)]]])
    net = skrf.Network(frequency=skrf.Frequency.from_f([1e9], unit="hz"), s=s, z0=50)
    assert sparams.rollett_k(s)[0] == pytest.approx(net.stability[0], rel=1e-12)
    assert sparams.rollett_k(s)[0] < 1 and sparams.mu_factor(s)[0] < 1


def nf_of_pad(tmp_path, temp_c, loss=LOSS_DB):
    run_ngspice(pad_noise_deck("noise_port.inc", 1.85e9, temp_c, loss), tmp_path)
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), "noise", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert proc.returncode == 0, proc.stderr
    figures = ngspice.read_figures(proc.stdout)
    return figures["nf_db"]


@pytest.mark.parametrize("temp_c", [16.85, 105.0, -40.0])
def test_pad_noise_figure_reads_its_loss_at_the_pad_temperature(tmp_path, temp_c):
    t_kelvin = temp_c + 273.15
    loss = 10 ** (LOSS_DB / 10)
    expected_db = 10 * math.log10(1 + (loss - 1) * t_kelvin / 290.0)
    assert nf_of_pad(tmp_path, temp_c) == pytest.approx(expected_db, abs=0.05)
