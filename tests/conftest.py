"""Shared helpers of piano-tank's tests: the project root and a plain ngspice runner."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def run_ngspice(deck_text, folder, name="deck.sp"):
    """Run one deck with ngspice -b in folder (one thread); fail the test on any error."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: a check that can't run fails")
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    deck = folder / name
    deck.write_text(deck_text.replace("{ROOT}", str(ROOT)))
    proc = subprocess.run([exe, "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=300, env={**os.environ, "HOME": str(folder)})
    log = proc.stdout + proc.stderr
    if proc.returncode != 0 or "error" in log.lower():
        pytest.fail(f"ngspice failed on {name}:\n{log[-3000:]}")
    return log


# The resistive pad through a noise bench's port and analysis: the one template of the pad decks
# of tests/test_pad.py (the noise bench's port, benches/noise_port.inc) and tests/test_nf_sweep.py
# (the NF sweep's, benches/nf_sweep_port.inc).
PAD_NOISE_DECK = """* resistive pad through a noise bench's port and analysis ({port})
.temp {temp}
.param Ldb={loss}
.param fc={fc}
.csparam fc={fc}
.include {ROOT}/tests/cases/pad.inc
* The pad's load carries the benches' load name, which the figure leaves out; the port's
* reference, the chip's vss in the benches, is ground here.
Rmix out 0 50
Vvss vss 0 0
.include {ROOT}/benches/{port}
.end
"""


def pad_noise_deck(port, fc, temp_c, loss_db):
    """The pad deck for the port file benches/PORT at centre fc, pad temperature and loss."""
    return (PAD_NOISE_DECK.replace("{port}", port).replace("{temp}", str(temp_c))
            .replace("{loss}", str(loss_db)).replace("{fc}", repr(float(fc))))
