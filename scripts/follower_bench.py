#!/usr/bin/env python3
"""The follower bench (rows fb_floor and fb_headroom): benches/follower.sp at one corner and band.

A command bench, because the deck ties its replicas to the drawn core's inner nets, which the
extracted netlist names flat (scripts/benchdeck.py renames them); it runs the deck between
signoff's header and netlist and prints the deck's `name = value` lines.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from rfmeas import MeasurementError, ngspice  # noqa: E402
from benchdeck import bench_text, deck, run, signoff_run  # noqa: E402


def main():
    try:
        top, header, netlist, params = signoff_run()
        log = run(top / "follower", deck(header, netlist, bench_text("follower"), params))
        figures = ngspice.read_figures(log)
        missing = [k for k in ("floor", "headroom_v") if k not in figures]
        if missing:
            raise MeasurementError(f"the follower deck printed no {', '.join(missing)}")
    except MeasurementError as e:
        print(f"follower_bench: {e}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
