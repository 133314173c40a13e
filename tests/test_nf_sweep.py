"""The NF sweep's port, analysis and post on a resistive pad (known answers).

The pad goes through benches/nf_sweep_port.inc and benches/nf_sweep_post.py as the amplifier
does in the nf_sweep bench: at a pad temperature T its NF is 1 + (L - 1) T / 290 at every point
of the sweep (the source referred to 290 K, the load left out), as the noise bench's pad case
reads at the centre alone (tests/test_pad.py).
"""
import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, pad_noise_deck, run_ngspice
from rfmeas import ngspice

sys.path.insert(0, str(ROOT / "benches"))
import nf_sweep_post  # noqa: E402

LOSS_DB = 6.0

def post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "nf_sweep_post.py"), str(folder)],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("temp_c", [16.85, 105.0, -40.0])
def test_pad_reads_its_loss_at_every_point(tmp_path, temp_c):
    run_ngspice(pad_noise_deck("nf_sweep_port.inc", 2.45e9, temp_c, LOSS_DB), tmp_path)
    loss = 10 ** (LOSS_DB / 10)
    expected_db = 10 * math.log10(1 + (loss - 1) * (temp_c + 273.15) / 290.0)
    f, nf = nf_sweep_post.nf_curve(tmp_path)
    assert f[0] == pytest.approx(1.5e9) and f[-1] == pytest.approx(2.8e9) and len(f) == 131
    np.testing.assert_allclose(nf, expected_db, atol=0.05)
    proc = post(tmp_path)
    assert proc.returncode == 0, proc.stderr
    figures = ngspice.read_figures(proc.stdout)
    for name in ("nf_centre_db", "nf_band_min_db", "nf_band_max_db"):
        assert figures[name] == pytest.approx(expected_db, abs=0.05)


def test_post_fails_without_the_raw_file(tmp_path):
    (tmp_path / "fc.txt").write_text("fc = 2.45e9\n")
    proc = post(tmp_path)
    assert proc.returncode != 0
    assert "nf_sweep.raw" in proc.stderr
