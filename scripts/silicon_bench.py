#!/usr/bin/env python3
"""The silicon bench (rows peak_silicon, s11_silicon): benches/ac.sp on the silicon estimate.

A command bench (cell = the amplifier's leaf blocks): it writes the silicon estimate of the
netlist that signoff gives it (scripts/silicon.py: the drawn core's extraction less the signal
MIMs' plate-to-plate overlap, which the kit's Magic rules count and silicon shields), runs the ac
deck on it at the corner and band between signoff's header and that netlist, and prints the ac
bench's own figures (benches/post.py ac). It fails on a netlist whose core holds no such overlap
(a schematic), since the estimate is of the extraction.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from rfmeas import MeasurementError  # noqa: E402
from benchdeck import bench_text, deck, load_post, post_figures, run, signoff_run  # noqa: E402
from silicon import estimate  # noqa: E402


def main():
    try:
        top, header, netlist, params = signoff_run()
        text, removed = estimate(Path(netlist).read_text())
        estimate_path = top / "silicon.spice"
        estimate_path.write_text(text)
        print(f"silicon_bench: {len(removed)} plate-to-plate capacitors removed", file=sys.stderr)
        folder = top / "ac"
        run(folder, deck(header, str(estimate_path), bench_text("ac"), params))
        figures = post_figures(load_post(), "ac", folder)
    except MeasurementError as e:
        print(f"silicon_bench: {e}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
