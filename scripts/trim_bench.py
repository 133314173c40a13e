#!/usr/bin/env python3
"""The trim search's command bench: at one corner, every row that the trim code moves, for every
code (00 01 10 11, trim1 first) in both bands.

signoff runs it once per corner (cell = piano_tank's blocks). For each code and band it runs the
row benches themselves, unchanged, as plain decks: $SIGNOFF_HEADER and $SIGNOFF_NETLIST, then the
bench's deck (its includes made absolute), then the corner's supply and process and the code and
band, which come last and win over the fixture's defaults and the trim table. Their figures come
from benches/post.py's own functions, so the search reads each row as the row's bench does:

    ac        gain_db, s11_db, peak_error_pct
    noise     nf_db
    sp        k_min
    follower  floor, headroom_v
    loop      pm_deg_50 (and pm_deg, the port open)
    power     power_mw, at a corner whose rows hold power (typical only)
    iip3      iip3_dbm: the iip3 deck, 200 ns of settling from the operating point and one
              40 ns common period (tones and products on bins), at 10 ps steps where the bench
              takes 5 ps (notes/trim-iip3-short-transient.md, notes/iip3-short-transient.md)

Each figure is printed as BENCH_NAME_cCC_bB = value (for example ac_s11_db_c01_b0). The rows the
code does not move are not run: start-up (the trim sinks take no part in the bias loop) and the
tank, cmos and supply rows (no feedback in them). scripts/trim.py gathers the figures and picks.

Last it writes this corner's records as scripts/trim.py would and compares them with the
committed table's (design/trim.spice): trim_stale = the number of codes whose record differs
(0 to 4; 4 where the table has no record of the corner), each difference printed beside it. The
row trim_table holds it at 0, so a table left behind by a change to the design fails the run.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rfmeas import MeasurementError, ngspice, twotone  # noqa: E402
sys.path.insert(0, str(ROOT / "scripts"))
from benchdeck import bench_text, deck, load_post, post_figures, run  # noqa: E402

CODES = (0, 1, 2, 3)
BANDS = (0, 1)
SMALL_SIGNAL = ("ac", "noise", "sp", "follower", "loop")
IIP3_STOP_S = twotone.SETTLE_S + twotone.PERIODS * twotone.COMMON_PERIOD_S


def iip3_text():
    """The iip3 bench's deck with its 5 ps step taken as 10 ps (its window and settling kept)."""
    text = bench_text("iip3")
    stop = f"{IIP3_STOP_S * 1e9:.0f}n"
    text, n = re.subn(rf"^tran 5p {stop} 0 5p$", f"tran 10p {stop} 0 10p", text, flags=re.MULTILINE)
    if n != 1:
        raise MeasurementError("benches/iip3.sp: its transient line is not the one this search steps")
    return text


def figures_of(post, name, folder, log):
    """A bench's figures: its post function's, or the 'name = value' lines its deck printed."""
    if name in post.POSTS:
        return post_figures(post, name, folder)
    return ngspice.read_figures(log)


def main():
    missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                           "SIGNOFF_PROCESS_INDEX") if not os.environ.get(k)]
    if missing:
        print(f"trim_bench: not set: {', '.join(missing)}", file=sys.stderr)
        return 1
    top = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = {"vdd": float(os.environ["SIGNOFF_VDD"]),
              "process_index": int(float(os.environ["SIGNOFF_PROCESS_INDEX"]))}
    # the specification sets power at the typical corner only: its bench runs there alone
    with_power = os.environ.get("SIGNOFF_CORNER") == "tt"
    post = load_post()
    bodies = {name: bench_text(name) for name in SMALL_SIGNAL}
    if with_power:
        bodies["power"] = bench_text("power")
    bodies["iip3"] = iip3_text()
    printed = {}
    try:
        for code in CODES:
            for band in BANDS:
                params = {**corner, "trim_code": code, "band": band}
                tag = f"c{code:02b}_b{band}"
                for name, body in bodies.items():
                    folder = top / tag / name
                    log = run(folder, deck(header, netlist, body, params))
                    figures = figures_of(post, name, folder, log)
                    if name == "iip3":
                        # the bench's own post reads it, on the same window; the record keeps IIP3
                        figures = {"iip3_dbm": figures["iip3_dbm"]}
                    for key, value in figures.items():
                        print(f"{name}_{key}_{tag} = {value:.6g}", flush=True)
                        printed[f"{name}_{key}_{tag}"] = float(f"{value:.6g}")
    except MeasurementError as e:
        print(f"trim_bench: {e}", file=sys.stderr)
        return 1
    return compare_with_table(os.environ.get("SIGNOFF_CORNER", ""), corner["process_index"], printed)


def compare_with_table(name, pidx, printed):
    """Print trim_stale: how many of this corner's records differ from the committed table's."""
    import trim  # scripts/trim.py: the records are written by its own functions
    fresh = trim.records_of(name, printed)
    table = (ROOT / "design" / "trim.spice").read_text().splitlines()
    stale = 0
    for code in trim.CODES:
        line = trim.record_line(name, pidx, code, fresh[code])
        prefix = f"* record {name} process {pidx} code {code}:"
        committed = [x for x in table if x.startswith(prefix)]
        if committed != [line]:
            stale += 1
            print(f"trim_bench: the table's record: {committed[0] if committed else '(none)'}")
            print(f"trim_bench: this run's record:  {line}")
    print(f"trim_stale = {stale}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
