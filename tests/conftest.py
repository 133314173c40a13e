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
