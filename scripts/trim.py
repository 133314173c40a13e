#!/usr/bin/env python3
"""The trim search (make trim): a trim code per process corner, written to design/trim.spice.

usage: scripts/trim.py [CONFIG] [--out FILE] [--from-table]

A process corner is the MOS corner with its passive corner; each has its own process_index (the
configuration's corners carry it), and the code must hold at every corner of that process
(architecture: Trim). The search runs the trim command bench (scripts/trim_bench.py) at every
corner of CONFIG (default signoff/piano_tank.toml) through one `signoff sim`, which gives every
code's figures in both bands for each row that the code moves. It judges them against CONFIG's
own rows (limits as signoff reads them; stretch and mismatch rows left out), prints for every
corner and code S11, IIP3 and the rest, and picks per process, among the codes that meet every
row at all its corners, the one with the most S11 margin. If no code meets every row, it takes
the code that misses the fewest rows, then the least relative shortfall, and says so. A best
code at an end of the range (00 or 11) is flagged: the trim is out of range there.

The table keeps one record line per corner and code. A search over CONFIG replaces the records
of CONFIG's corners and keeps, from the table it rewrites, the records of corners CONFIG doesn't
have; every process is then picked over all
its records. So `scripts/trim.py signoff/crossings.toml` gives the crossings' processes their
codes, and a later `make trim` (the locked corners) keeps them. Records carried this way are as
old as the search that made them: after a change to the design, search the crossings again.

--from-run DIR reads the trim bench's runs at CONFIG's corners from DIR (a `signoff run` of CONFIG
runs the same bench at every corner for its row trim_table) instead of simulating them again.

--from-table searches nothing and picks again from the table's own records (the test that the
committed picks follow from the committed records). Whether the records are those of the design
as it stands is the trim bench's own figure, trim_stale, at every corner of a sign-off run.
"""
import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rfmeas import ngspice  # noqa: E402

DEFAULT_CONFIG = "signoff/piano_tank.toml"
ALL_CORNERS = "signoff/crossings.toml"   # every corner of the project (it includes the sign-off's)
CODES = ("00", "01", "10", "11")
BANDS = (0, 1)
# Figures the trim bench prints (bench_name) that a row may judge, and their places in a record.
COLUMNS = ("ac.s11_db", "iip3.iip3_dbm", "ac.gain_db", "noise.nf_db", "ac.peak_error_pct",
           "sp.k_min", "follower.floor", "follower.headroom_v", "loop.pm_deg_50", "power.power_mw")
SHORT = {"ac.s11_db": "s11", "iip3.iip3_dbm": "iip3", "ac.gain_db": "gain", "noise.nf_db": "nf",
         "ac.peak_error_pct": "peak", "sp.k_min": "k", "follower.floor": "floor",
         "follower.headroom_v": "headroom", "loop.pm_deg_50": "pm50", "power.power_mw": "power"}
DIGITS = 2
RECORD = re.compile(r"^\* record (\S+) process (\d+) code ([01]{2}): (.*)$")


def load(path):
    """A configuration with its includes: (corners, rows), each in file order."""
    data = tomllib.loads((ROOT / path).read_text())
    corners, rows = [], []
    inc = data.get("include")
    for sub in ([inc] if isinstance(inc, str) else inc or []):
        c, r = load(sub)
        corners += c
        rows += r
    return corners + data.get("corner", []), rows + data.get("spec", [])


def process_name(corner):
    res = corner.get("res", "typical")
    return corner["process"] if corner["process"] == "tt" and res == "typical" else \
        f"{corner['process']} with {res} passives"


def run_search(config, names):
    out = ROOT / "build" / "trim" / Path(config).stem
    # one corner a worker, each in its own run folder, one ngspice thread each
    cores = str(len(names))
    cmd = ["signoff", "sim", "-j", cores, config, "trim", "--corner", ",".join(names),
           "--samples", "0", "--out", str(out)]
    print("$ " + " ".join(cmd), flush=True)
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    if proc.returncode != 0:
        # the row trim_table misses wherever the table is to be renewed; any other miss or
        # error is a failed search
        missed = [x for x in proc.stdout.splitlines() if x.startswith("row ") and ", missed" in x]
        if not missed or any(not x.startswith("row trim_table, missed") for x in missed):
            sys.exit(f"trim.py: signoff sim trim failed:\n{proc.stdout}{proc.stderr}")
    return read_run(out, names)


def read_run(out, names):
    """{corner: figures} from the trim bench's run folders under OUT/spec/trim/."""
    figures = {}
    for name in names:
        log = out / "spec" / "trim" / name / "command.log"
        if not log.is_file():
            sys.exit(f"trim.py: no run log of the trim bench at {name} ({log})")
        figures[name] = ngspice.read_figures(log.read_text())
        if "trim_stale" not in figures[name]:
            sys.exit(f"trim.py: the trim bench at {name} did not finish ({log})")
    return figures


def records_of(name, fig):
    """{code: {column: (band 0, band 1)}} from one corner's printed figures, rounded as written."""
    rec = {}
    for code in CODES:
        rec[code] = {}
        for col in COLUMNS:
            key = col.replace(".", "_")
            vals = [fig.get(f"{key}_c{code}_b{b}") for b in BANDS]
            if all(v is not None for v in vals):
                rec[code][col] = tuple(round(v, DIGITS if col != "follower.headroom_v" else 3)
                                       for v in vals)
            elif col != "power.power_mw":
                sys.exit(f"trim.py: the trim bench at {name} printed no {key} for code {code}")
    return rec


def record_line(name, pidx, code, values):
    cells = " ".join(f"{SHORT[c]}={'/'.join(f'{v:g}' for v in values[c])}" for c in COLUMNS
                     if c in values)
    return f"* record {name} process {pidx} code {code}: {cells}"


def parse_record(rest):
    back = {v: k for k, v in SHORT.items()}
    values = {}
    for cell in rest.split():
        key, _, pair = cell.partition("=")
        values[back[key]] = tuple(float(x) for x in pair.split("/"))
    return values


def judge(values, corner, rows):
    """The rows that one code's figures miss at one corner: [(row, relative shortfall)]."""
    misses = []
    for row in rows:
        if row["figure"] not in values:
            continue
        if "corners" in row and corner not in row["corners"]:
            continue
        for v in values[row["figure"]]:
            short = 0.0
            if "min" in row and v < row["min"]:
                short = (row["min"] - v) / max(abs(row["min"]), 1e-12)
            if "max" in row and v > row["max"]:
                short = max(short, (v - row["max"]) / max(abs(row["max"]), 1e-12))
            if short > 0:
                misses.append((row["name"], short))
    return misses


def main(argv):
    ap = argparse.ArgumentParser(description="the trim search")
    ap.add_argument("config", nargs="?", default=DEFAULT_CONFIG)
    ap.add_argument("--out", default=str(ROOT / "design" / "trim.spice"))
    ap.add_argument("--from-table", action="store_true",
                    help="search nothing: pick again from the records already in --out")
    ap.add_argument("--from-run", type=Path,
                    help="simulate nothing: read every corner's trim bench from this run folder "
                         "(its spec/trim/CORNER/command.log), e.g. build/signoff/piano_tank of a "
                         "signoff run of CONFIG on the design as it stands")
    args = ap.parse_args(argv[1:])
    out = Path(args.out)
    corners, rows = load(args.config)
    rows = [r for r in rows if not r.get("stretch") and not r.get("samples") and r["figure"] in COLUMNS]
    s11_rows = [r for r in rows if r["figure"] == "ac.s11_db" and "max" in r]
    s11_limit = min(r["max"] for r in s11_rows)
    names = [c["name"] for c in corners]
    pidx_of = {c["name"]: int(c["params"]["process_index"]) for c in corners}
    pname = {}
    for c in corners:
        pname.setdefault(pidx_of[c["name"]], process_name(c))

    # records: {corner: (pidx, {code: values})}, in the table's order, then CONFIG's new corners
    records = {}
    if out.is_file():
        for line in out.read_text().splitlines():
            m = RECORD.match(line)
            if m:
                name, pidx, code, rest = m.groups()
                records.setdefault(name, (int(pidx), {}))[1][code] = parse_record(rest)
                pname.setdefault(int(pidx), "?")
    # a record of a corner that no configuration holds any more (renamed or dropped) is not the
    # design's: it goes, so that it can't pick a code
    known = {c["name"] for c in load(ALL_CORNERS)[0]} | set(names)
    for name in [n for n in records if n not in known]:
        print(f"trim.py: dropped the records of {name}, a corner of no configuration")
        del records[name]
    for line in (out.read_text().splitlines() if out.is_file() else []):
        m = re.match(r"^\* process (\d+) \(([^;]+); corners", line)
        if m and pname.get(int(m.group(1))) == "?":
            pname[int(m.group(1))] = m.group(2)
    if args.from_table:
        lost = [n for n in names if n not in records]
        if lost:
            sys.exit(f"trim.py: {out} has no record of {', '.join(lost)}: run make trim")
    else:
        fresh = read_run(args.from_run, names) if args.from_run else run_search(args.config, names)
        for name in names:
            records[name] = (pidx_of[name], records_of(name, fresh[name]))

    print()
    print("every code at every corner (band 0 / band 1); rows judged:",
          ", ".join(sorted({r['name'] for r in rows})))
    for name, (pidx, rec) in records.items():
        print(f"{name} (process {pidx}, {pname[pidx]}" + ("" if name in names else
              "; carried from the table") + "):")
        for code in CODES:
            v = rec[code]
            text = "  ".join(f"{SHORT[c]} {v[c][0]:.{DIGITS}f}/{v[c][1]:.{DIGITS}f}" for c in COLUMNS if c in v)
            miss = judge(v, name, rows)
            print(f"  {code}: {text}" + (f"   misses {', '.join(sorted({m[0] for m in miss}))}" if miss else ""))

    lines, chosen = [], {}
    floor00 = []
    for pidx in sorted({p for p, _ in records.values()}):
        members = [(n, r) for n, (p, r) in records.items() if p == pidx]
        summary = {}
        for code in CODES:
            worst = max(max(r[code]["ac.s11_db"]) for _, r in members)
            miss = [m for n, r in members for m in judge(r[code], n, rows)]
            summary[code] = (worst, miss)

        def rank(code):
            worst, miss = summary[code]
            return (len({m[0] for m in miss}), max((m[1] for m in miss), default=0.0), worst, code)
        best = min(CODES, key=rank)
        chosen[pidx] = best
        notes = []
        if summary[best][1]:
            notes.append("no code meets every row; this one misses " +
                         ", ".join(sorted({m[0] for m in summary[best][1]})))
        else:
            notes.append(f"meets every row, S11 margin {s11_limit - summary[best][0]:.2f} dB")
        if best in ("00", "11"):
            notes.append("at an end of the range: the trim is out of range")
        text = "  ".join(f"{c}: {summary[c][0]:.2f}" + ("" if not summary[c][1] else "*") for c in CODES)
        corner_list = ", ".join(n for n, _ in members)
        line = (f"* process {pidx} ({pname[pidx]}; corners {corner_list}): worst S11 per code "
                f"{text} dB (* misses a row); code {best}: {'; '.join(notes)}")
        print(line[2:])
        lines.append(line)
        floor00 += [(min(r["00"]["follower.floor"]), n) for n, r in members]
    low = min(floor00)
    print(f"follower floor at the lowest-current code (00): least {low[0]:.2f} at {low[1]}")

    fallback = chosen.get(0, "00")
    expr = "".join(f"process_index == {p} ? {int(c, 2)} : " for p, c in sorted(chosen.items()))
    record_lines = [record_line(n, p, code, rec[code])
                    for n, (p, rec) in records.items() for code in CODES]
    table = "\n".join([
        "* generated by scripts/trim.py (make trim); do not edit.",
        "* The trim code of the two feedback-gm bits (trim1 the heavier) by process_index: per process,",
        "* among the codes that meet every row at all its corners, the one with the most S11 margin.",
        "* Records: every code's figures at every corner searched, band 0/band 1; a search over a",
        "* configuration renews its corners' records and keeps the others (scripts/trim.py).",
        "* A process with no record takes the typical process's code.",
        *record_lines,
        *lines,
        f"* follower floor at the lowest-current code (00): least {low[0]:.2f} at {low[1]}",
        f".param trim_code={{{expr}{int(fallback, 2)}}}",
        ".param trim0_code={trim_code - 2*floor(trim_code/2)}",
        ".param trim1_code={floor(trim_code/2)}",
        "",
    ])
    out.write_text(table)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
