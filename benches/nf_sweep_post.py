#!/usr/bin/env python3
"""Post script of the nf_sweep bench (benches/nf_sweep.sp): NF against frequency from the .noise
sweep that the deck wrote in $SIGNOFF_DIR (or the folder given as the argument), with the source
referred to 290 K and the mixer load's noise left out, as the noise bench's post does
(rfmeas.noise.noise_factor at every point in place of one). Prints:

    nf_centre_db    NF at the band centre fc (the noise bench's nf_db)
    nf_band_min_db  least NF within 50 MHz of fc
    nf_band_max_db  most NF within 50 MHz of fc

usage: python3 benches/nf_sweep_post.py [RUN_DIR]
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rfmeas import MeasurementError, ngspice, noise  # noqa: E402

RS = 50.0
HALF_SPAN_HZ = 50e6


def nf_curve(run):
    """(frequency in Hz, NF in dB) of one run folder's nf_sweep.raw."""
    run = Path(run)
    _, vec = ngspice.read_raw(run / "nf_sweep.raw")
    f = np.real(ngspice.vector(vec, "frequency"))
    total = ngspice.vector(vec, "onoise_spectrum")
    inp = ngspice.vector(vec, "inoise_spectrum")
    src = ngspice.vector(vec, "onoise_rsrc")
    load = ngspice.vector(vec, "onoise_rmix")
    if len(f) < 2 or np.any(np.diff(f) <= 0):
        raise MeasurementError(f"{run / 'nf_sweep.raw'}: not a sweep of increasing frequencies")
    return f, noise.nf_db(noise.noise_factor(total, inp, src, RS, onoise_excluded=(load,)))


def centre(run):
    path = Path(run) / "fc.txt"
    figures = ngspice.read_figures(path.read_text()) if path.is_file() else {}
    if "fc" not in figures:
        raise MeasurementError(f"{path}: the deck wrote no fc")
    return figures["fc"]


def main(argv):
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if len(argv) > 2 or not folder or not Path(folder).is_dir():
        print(__doc__, file=sys.stderr)
        print(f"nf_sweep_post.py: no run folder (argument or SIGNOFF_DIR): {folder!r}", file=sys.stderr)
        return 2
    try:
        f, nf = nf_curve(folder)
        fc = centre(folder)
        k = int(np.argmin(np.abs(f - fc)))
        if abs(f[k] - fc) > 1e-6 * fc:
            raise MeasurementError(f"the sweep has no point at the centre {fc:.6e} Hz")
        near = np.abs(f - fc) <= HALF_SPAN_HZ * (1 + 1e-9)
        print(f"nf_centre_db = {nf[k]:.6g}")
        print(f"nf_band_min_db = {float(np.min(nf[near])):.6g}")
        print(f"nf_band_max_db = {float(np.max(nf[near])):.6g}")
    except MeasurementError as e:
        print(f"nf_sweep_post.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
