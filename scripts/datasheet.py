#!/usr/bin/env python3
"""The datasheet (make datasheet): doc/datasheet.md from its text, doc/datasheet.md.in, and the
runs it names.

usage: scripts/datasheet.py [--signoff DIR] [--blocks DIR] [--grid DIR] [--out FILE]

Runs read, none started here (make signoff and make crossings make them):
  S  `signoff run signoff/piano_tank.toml`: build/signoff/piano_tank (spec/values.csv, report.json)
  C  `signoff run signoff/lna_core.toml`: build/signoff/lna_core (the drawn core's area)
  B  `signoff run signoff/BLOCK.toml` for lna_bias, lna_output and lna_cmos: build/signoff/BLOCK
     (each drawn block's area)
  G  `make crossings`: build/crossings (ac, noise, sp and silicon at the 16 crossings and tt, on the
     bond wires; build/crossings/stiff on a stiff supply at the IP's pins)
The sign-off runs must have passed (verdict PASS, or OPEN only on rows of the pending list; a
FAIL, an ERROR or a partial run is refused) and be of the files as they stand: every input that its report.json lists
(decks, blocks, the extraction, the faults) is hashed again, and one that differs fails. A row of
a configuration with no figure in the run fails too; nothing is left blank.

Each table row gives a row's least, typical (tt; for mismatch rows the samples' mean) and
greatest figure over the sign-off's corners, and, for the rows that the crossing grid runs, over
its 16 points as well; the column 'from' names the netlist (the extraction of the drawn core with
the other blocks as schematics, the silicon estimate, the model, the RTL or the flow's block) and
the run. Placeholders in the text: {{spec_table}}, {{own_table}}, {{trim_table}}, {{runs}},
{{worst:ROW}} (the row's worst figure and where), {{at:ROW:WHERE}} (one figure of the run),
{{grid_worst:ROW}}, {{area:CELL}}, {{log:BENCH:RUN:FIGURE}} (a figure that one run of the sign-off
printed, from its log, RUN being its folder, e.g. tt or tt_band_0.0) and {{logrange:BENCH:FIGURE}}
(its least and greatest over the bench's runs).
"""
import argparse
import csv
import datetime
import hashlib
import json
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402
from rfmeas import ngspice  # noqa: E402

# Rows that the crossing grid also runs: row -> (bench, figure as the grid prints it, magnitude)
GRID_ROWS = {
    "gain": ("ac", "gain_db", False),
    "s11": ("ac", "s11_db", False),
    "s11_stretch": ("ac", "s11_db", False),
    "peak": ("ac", "peak_offset_pct", True),
    "nf": ("noise", "nf_db", False),
    "stability": ("sp", "k_min", False),
    "peak_silicon": ("silicon", "peak_offset_pct", True),
    "s11_silicon": ("silicon", "s11_db", False),
}
# the grid's other supplies (the stiff supply at the IP's pins): each of its columns is a row of
# the configuration with the supply's suffix (gain_stiff from ac_stiff's gain_db)
GRID_ROWS.update({row + s.suffix: (bench + s.suffix, fig, limit[0] == "absmax")
                  for s in crossings.SUPPLIES if s.suffix
                  for _, bench, fig, row, limit, _ in crossings.COLUMNS})
# The netlist that each row's bench simulates, where it isn't the whole amplifier on the extraction
SOURCES = {
    "peak_silicon": "silicon estimate",
    "s11_silicon": "silicon estimate",
    "peak_silicon_stiff": "silicon estimate",
    "s11_silicon_stiff": "silicon estimate",
    "model": "model against the extraction",
}


ACCEPTED_VERDICTS = ("PASS", "OPEN")


def fail(msg):
    sys.exit(f"datasheet.py: {msg}")


def load_run(folder):
    report = folder / "report.json"
    values = folder / "spec" / "values.csv"
    for f in (report, values):
        if not f.is_file():
            fail(f"no {f}: run signoff first")
    rep = json.loads(report.read_text())
    # a datasheet cites a run that passed: SIGNOFF PASS, or OPEN only on the pending list's rows
    if rep.get("verdict") not in ACCEPTED_VERDICTS:
        fail(f"{folder} ended {rep.get('verdict', 'with no verdict')}: a datasheet is made only from "
             f"a run whose verdict is one of {', '.join(ACCEPTED_VERDICTS)}")
    if rep.get("not_run"):
        fail(f"{folder} left checks out ({rep['not_run']}): a partial run signs nothing off")
    stale = [p for p, h in rep.get("inputs", {}).items()
             if not (ROOT / p).is_file() or hashlib.sha256((ROOT / p).read_bytes()).hexdigest() != h]
    if stale:
        fail(f"{folder} is not a run of the files as they stand: {', '.join(stale)} changed")
    rows = {}
    for r in csv.DictReader(open(values)):
        rows.setdefault(r["row"], []).append(r)
    date = datetime.date.fromtimestamp(values.stat().st_mtime).isoformat()
    return rep, rows, date


def limit_text(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return (" and ".join(parts) + (f" {unit}" if unit else "")).strip()


def fmt(v, name):
    if name in ("startup", "pd_wake", "on_ratio"):
        return f"{v:.4f}"
    if v == int(v) and abs(v) < 1e6:
        return str(int(v))       # counts (failures, vectors, violations) and whole figures
    digits = 3 if abs(v) < 1 else 2
    return f"{v:.{digits}f}"


def band_of(where):
    m = re.search(r"band=(\d)", where)
    return int(m.group(1)) if m else None


def corner_of(where):
    return where.split()[0]


# The drawn blocks, each signed off alone by a configuration of kind analog (signoff/BLOCK.toml),
# whose run gives its area: run C for the core, B for the others.
DRAWN = ("lna_core", "lna_bias", "lna_output", "lna_cmos")


class Datasheet:
    def __init__(self, signoff_dir, block_dirs, grid_dir):
        self.signoff_dir = signoff_dir
        self.rep, self.values, self.date = load_run(signoff_dir)
        self.block_reps = {cell: load_run(folder)[0] for cell, folder in block_dirs.items()}
        self.core_rep = self.block_reps["lna_core"]
        self.limits = tomllib.loads((ROOT / "signoff" / "piano_tank.limits.toml").read_text())
        self.config = tomllib.loads((ROOT / "signoff" / "piano_tank.toml").read_text())
        self.grid = self.load_grid(grid_dir)

    def load_grid(self, grid_dir):
        points = {"tt": None, **crossings.grid_points(crossings.CONFIG)}
        got = crossings.figures(grid_dir, list(points))
        return {"points": [n for n in points if n != "tt"], "got": got}

    def rows_of(self, name):
        rows = self.values.get(name)
        if not rows:
            fail(f"the sign-off run has no figure of row {name}")
        return rows

    def entries(self, spec):
        """(band, least, typical, greatest, where least, where greatest, grid?) per band or once."""
        name = spec["name"]
        rows = self.rows_of(name)
        bands = sorted({band_of(r["where"]) for r in rows}, key=lambda b: -1 if b is None else b)
        out = []
        for band in bands:
            pts = [(float(r["value"]), r["where"]) for r in rows if band_of(r["where"]) == band]
            grid = name in GRID_ROWS and band is not None
            if grid:
                bench, fig, mag = GRID_ROWS[name]
                # a grid point that is also a corner of the sign-off is that run's figure
                own = {corner_of(w) for _, w in pts}
                for n in self.grid["points"]:
                    if n in own:
                        continue
                    v = self.grid["got"][n, band][bench][fig]
                    pts.append((abs(v) if mag else v, f"{n} band={band}, grid"))
            nominal = [v for v, w in pts if corner_of(w) == "tt" and "sample" not in w and "grid" not in w]
            samples = [v for v, w in pts if "sample" in w]
            if "samples" in spec:
                typ = statistics.fmean(samples) if samples else fail(f"row {name} has no samples")
            elif nominal:
                typ = nominal[0]
            else:
                typ = None
            lo = min(pts)
            hi = max(pts)
            out.append((band, lo, typ, hi, grid))
        return out

    def source(self, spec):
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        if name in SOURCES:
            kind = SOURCES[name]
        elif bench.startswith("ctrl_rtl"):
            kind = "RTL (Icarus)"
        elif bench.startswith("ctrl_flow"):
            kind = "the flow's routed block (OpenSTA, router)"
        else:
            kind = "extraction"
        runs = "S, G" if name in GRID_ROWS else "S"
        return f"{kind}; {runs}"

    def table(self, specs):
        lines = ["| row | band | least | typical | greatest | limit | from |",
                 "|---|---|---|---|---|---|---|"]
        for spec in specs:
            name = spec["name"]
            label = name + (" (stretch)" if spec.get("stretch") else "")
            for band, lo, typ, hi, grid in self.entries(spec):
                b = "-" if band is None else str(band)
                t = "-" if typ is None else fmt(typ, name)
                lines.append(f"| {label} | {b} | {fmt(lo[0], name)} ({lo[1]}) | {t} | "
                             f"{fmt(hi[0], name)} ({hi[1]}) | {limit_text(spec)} | {self.source(spec)} |")
        return "\n".join(lines)

    def worst(self, name):
        spec = next((s for s in self.limits["spec"] + self.config.get("spec", []) if s["name"] == name), None)
        if spec is None:
            fail(f"no row {name}")
        rows = self.rows_of(name)
        pick = min if "min" in spec else max
        r = pick(rows, key=lambda r: float(r["value"]))
        unit = spec.get("unit", "")
        return f"{fmt(float(r['value']), name)}{(' ' + unit) if unit else ''} ({r['where']})"

    def grid_worst(self, name):
        spec = next(s for s in self.limits["spec"] + self.config.get("spec", []) if s["name"] == name)
        bench, fig, mag = GRID_ROWS[name]
        pts = [(abs(v) if mag else v, n, b) for (n, b), got in self.grid["got"].items() if n != "tt"
               for v in [got[bench][fig]]]
        v, n, b = (min if "min" in spec else max)(pts)
        return f"{fmt(v, name)} ({n} band {b})"

    def at(self, name, where):
        hit = [r for r in self.rows_of(name) if r["where"] == where]
        if len(hit) != 1:
            fail(f"row {name} has {len(hit)} figures at '{where}'")
        return fmt(float(hit[0]["value"]), name)

    def log_figures(self, bench, folder):
        """Every figure that a run of the sign-off printed, from its own log and its post's."""
        run = self.signoff_dir / "spec" / bench / folder
        logs = [run / f for f in ("run.log", "post.log", "command.log") if (run / f).is_file()]
        if not logs:
            fail(f"no log of {bench} at {folder} in {self.signoff_dir}")
        got = {}
        for log in logs:
            got.update(ngspice.read_figures(log.read_text()))
        return got

    def log(self, bench, folder, figure):
        got = self.log_figures(bench, folder)
        if figure not in got:
            fail(f"{bench} at {folder} printed no {figure}")
        return fmt(got[figure], figure)

    def logrange(self, bench, figure):
        folders = sorted(p.name for p in (self.signoff_dir / "spec" / bench).iterdir() if p.is_dir())
        if not folders:
            fail(f"no runs of {bench} in {self.signoff_dir}")
        vals = []
        for f in folders:
            got = self.log_figures(bench, f)
            if figure not in got:
                fail(f"{bench} at {f} printed no {figure}")
            vals.append((got[figure], f))
        lo, hi = min(vals), max(vals)
        return f"{fmt(lo[0], figure)} ({lo[1]}) to {fmt(hi[0], figure)} ({hi[1]})"

    def area(self, cell):
        rep = self.block_reps.get(cell)
        if rep is None:
            fail(f"no sign-off run of {cell} was read")
        v = rep.get("figures", {}).get(f"{cell}.area_um2")
        if v is None:
            fail(f"the run of signoff/{cell}.toml has no {cell}.area_um2")
        return f"{v:,.0f} um2"

    def trim_table(self):
        text = (ROOT / "design" / "trim.spice").read_text()
        m = re.search(r"\.param trim_code=\{(.*)\}", text)
        if not m:
            fail("design/trim.spice has no trim_code")
        codes = {int(i): int(c) for i, c in re.findall(r"process_index == (\d+) \? (\d+)", m.group(1))}
        names = {0: "tt", 1: "ss with high passives", 2: "ff with low passives",
                 3: "ss with typical passives", 4: "ss with low passives", 5: "ff with high passives"}
        lines = ["| process_index | process | code (trim1 trim0) | worst S11 of the code over the process's corners |",
                 "|---|---|---|---|"]
        for i in sorted(codes):
            s = re.search(rf"\* process {i} \(.*?worst S11 per code (.*?) dB", text)
            best = f"{codes[i] >> 1}{codes[i] & 1}"
            per = dict(re.findall(r"(\d\d): (-?[\d.]+)", s.group(1))) if s else {}
            lines.append(f"| {i} | {names.get(i, '?')} | {best} | {per.get(best, '-')} dB |")
        return "\n".join(lines)

    def runs(self):
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True).stdout.strip() or "unknown"
        # the datasheet itself aside, is the tree the commit's?
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                capture_output=True, text=True).stdout.splitlines()
        if [x for x in status if not x.endswith("doc/datasheet.md")]:
            commit += " with uncommitted changes"
        return (f"S: `signoff run signoff/piano_tank.toml`, {self.date}, verdict {self.rep['verdict']}; "
                f"C: `signoff run signoff/lna_core.toml`, verdict {self.core_rep['verdict']}; "
                + "".join(f"B: `signoff run signoff/{cell}.toml`, verdict {self.block_reps[cell]['verdict']}; "
                          for cell in DRAWN if cell != "lna_core")
                + f"G: `make crossings` (doc/crossings.md). Generated at {commit} (scripts/datasheet.py).")

    def fill(self, text):
        def sub(m):
            key, *args = m.group(1).split(":")
            if key == "spec_table":
                return self.table(self.limits["spec"])
            if key == "own_table":
                return self.table(self.config.get("spec", []))
            if key == "trim_table":
                return self.trim_table()
            if key == "runs":
                return self.runs()
            if key == "worst":
                return self.worst(args[0])
            if key == "grid_worst":
                return self.grid_worst(args[0])
            if key == "at":
                return self.at(args[0], args[1])
            if key == "log":
                return self.log(*args)
            if key == "logrange":
                return self.logrange(*args)
            if key == "area":
                return self.area(args[0])
            fail(f"unknown placeholder {{{{{m.group(1)}}}}}")
        return re.sub(r"\{\{([^}]+)\}\}", sub, text)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff" / "piano_tank")
    ap.add_argument("--blocks", type=Path, default=ROOT / "build" / "signoff",
                    help="the folder of the drawn blocks' sign-off runs (BLOCK/ for each)")
    ap.add_argument("--grid", type=Path, default=ROOT / "build" / "crossings")
    ap.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = ap.parse_args()
    blocks = {cell: (args.blocks / cell).resolve() for cell in DRAWN}
    sheet = Datasheet(args.signoff.resolve(), blocks, args.grid.resolve())
    text = (ROOT / "doc" / "datasheet.md.in").read_text()
    head = "<!-- generated by scripts/datasheet.py (make datasheet) from doc/datasheet.md.in and the runs it names; do not edit -->\n"
    args.out.write_text(head + sheet.fill(text))
    print(f"datasheet.py: wrote {args.out}")


if __name__ == "__main__":
    main()
