#!/usr/bin/env python3
"""The crossing grid (make crossings): every small-signal row at the 16 crossings and tt.

usage: scripts/crossings.py [--jobs N] [--from-run DIR] [--out FILE]

The grid (architecture: Corners and crossings) is ss and ff MOS, low and high passives, the
supply's ends and the temperature's ends: 16 points, each with its process's trim code. They are
the corners of signoff/crossings.toml (with those of signoff/piano_tank.toml, which it includes)
whose attributes lie on the grid; a point missing or given twice fails the script. Each point
runs on two supply networks: the bench's bond wires (1 nH and 0.1 ohm in each of vdd and vss,
benches/fixture.inc) and a stiff supply at the IP's own pins (the leads at 0 H and 0 ohm, the
specification's "1.8 V supply"). One `signoff sim` a supply runs the ac, noise, sp and silicon
benches at the 16 points and tt, both bands, into build/crossings/ (bond wires) and
build/crossings/stiff/ (one corner a worker, one ngspice thread a run), and this script reads each
run's figures from its own log and writes the table (doc/crossings.md by default): every figure
at every point, band and supply, each row's worst point, the misses and the aims' misses, and
band 0's peak span over the grid on both netlists and both supplies with its midpoint, on which
the tank is centred.

--from-run DIR writes the table from a finished run folder without simulating again.
"""
import argparse
import collections
import datetime
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from rfmeas import ngspice  # noqa: E402
from trim import load  # noqa: E402

CONFIG = "signoff/crossings.toml"
BENCHES = ("ac", "noise", "sp", "silicon")
BANDS = (0, 1)
# The supply networks: words for the tables, signoff sim's --at, the run's folder under the run
# folder, the suffix signoff gives its run folders' names, the suffix of its benches and rows
Supply = collections.namedtuple("Supply", "words at sub run_suffix suffix")
SUPPLIES = (
    Supply("bond wires, 1 nH and 0.1 ohm in each of vdd and vss", [], "", "", ""),
    Supply("a stiff supply at the IP's pins", ["--at", "lbond=0", "--at", "rbond=0"], "stiff",
           "_lbond_0.0_rbond_0.0", "_stiff"),
)
GRID = {"process": ("ss", "ff"), "res": ("low", "high"), "vdd": (1.62, 1.98), "temp": (-40, 105)}
# (column, bench, figure, row, limit, aim): the row is the specification's or the project's
# (peak_silicon, s11_silicon); the aim is the one that the drawn core's review set (issue 9,
# section 2: peak within 5.6 %, NF 5.2 dB, S11 -9 dB), None where the row's limit is the aim.
COLUMNS = (
    ("gain dB", "ac", "gain_db", "gain", ("min", 12), None),
    ("S11 dB", "ac", "s11_db", "s11", ("max", -8), ("max", -9)),
    ("peak %", "ac", "peak_offset_pct", "peak", ("absmax", 6), ("absmax", 5.6)),
    ("NF dB", "noise", "nf_db", "nf", ("max", 5.5), ("max", 5.2)),
    ("K", "sp", "k_min", "stability", ("min", 1), None),
    ("peak % (silicon)", "silicon", "peak_offset_pct", "peak_silicon", ("absmax", 6), ("absmax", 5.6)),
    ("S11 dB (silicon)", "silicon", "s11_db", "s11_silicon", ("max", -8), ("max", -9)),
)


def grid_points(config):
    """{name: corner} of the grid's 16 points in the configuration, in grid order."""
    corners, _ = load(config)
    on_grid = {}
    for c in corners:
        key = (c["process"], c.get("res", "typical"), float(c["vdd"]), float(c["temp"]))
        if key[0] in GRID["process"] and key[1] in GRID["res"] and key[2] in GRID["vdd"] \
                and key[3] in GRID["temp"]:
            if key in on_grid:
                sys.exit(f"crossings.py: {c['name']} and {on_grid[key]['name']} are the same point")
            if c.get("cap", c.get("res")) != c.get("res"):
                sys.exit(f"crossings.py: {c['name']} has resistors and capacitors at other corners")
            on_grid[key] = c
    order = [(p, r, v, t) for p in GRID["process"] for r in GRID["res"] for v in GRID["vdd"]
             for t in GRID["temp"]]
    missing = [k for k in order if k not in on_grid]
    if missing:
        sys.exit(f"crossings.py: {config} lacks the grid points {missing}")
    return {on_grid[k]["name"]: on_grid[k] for k in order}


def sim_command(names, jobs, out, at):
    return ["signoff", "sim", "-j", str(jobs), CONFIG, *BENCHES, "--corner", ",".join(names),
            "--at", "band=0,1", *at, "--samples", "0", "--out", str(out)]


def run_grid(names, jobs, out):
    # the bond wires' run first: signoff sim empties its own folder, which holds the stiff one's
    for supply in SUPPLIES:
        folder = out / supply.sub
        cmd = sim_command(names, jobs, folder, supply.at)
        print("$ " + " ".join(cmd), flush=True)
        proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "sim.log").write_text(proc.stdout + proc.stderr)
        # signoff sim exits 1 where a row misses, which the table shows; a run without a figure fails
        broken = [x for x in proc.stdout.splitlines() if "not measured" in x or "exited with" in x]
        if proc.returncode not in (0, 1) or broken:
            sys.exit("crossings.py: signoff sim failed:\n" + "\n".join(broken or [proc.stdout[-3000:], proc.stderr[-3000:]]))


def figures(out, names):
    """{(corner, band): {bench + supply suffix: {figure: value}}}, every bench's figures on every
    supply from its run's log ('ac' on the bond wires, 'ac_stiff' on the stiff supply)."""
    got = {}
    for name in names:
        for band in BANDS:
            got[name, band] = {}
            for s in SUPPLIES:
                for bench in BENCHES:
                    folder = out / s.sub / "spec" / bench / f"{name}_band_{band:.1f}{s.run_suffix}"
                    log = folder / ("command.log" if bench == "silicon" else "post.log")
                    if not log.is_file():
                        sys.exit(f"crossings.py: no log of {bench} at {name} band {band} ({log})")
                    got[name, band][bench + s.suffix] = ngspice.read_figures(log.read_text())
    for (name, band), benches in got.items():
        for s in SUPPLIES:
            for _, bench, fig, *_ in COLUMNS:
                if fig not in benches[bench + s.suffix]:
                    sys.exit(f"crossings.py: {bench + s.suffix} printed no {fig} at {name} band {band}")
    return got


def judge(value, bound):
    kind, limit = bound
    return {"min": value >= limit, "max": value <= limit, "absmax": abs(value) <= limit}[kind]


def badness(value, bound):
    """Larger is worse: the figure measured against its bound's direction."""
    kind, _ = bound
    return {"min": -value, "max": value, "absmax": abs(value)}[kind]


def bound_text(bound):
    kind, limit = bound
    return {"min": f">= {limit:g}", "max": f"<= {limit:g}", "absmax": f"within +-{limit:g}"}[kind]


def describe(c):
    if c["name"] == "tt":
        return "tt, typical passives, 1.8 V, 27 C"
    return (f"{c['process']}, {c.get('res', 'typical')} passives, {float(c['vdd']):g} V, "
            f"{float(c['temp']):g} C")


def table(points, got, run_dir):
    names = list(points)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    lines = [
        "<!-- generated by scripts/crossings.py (make crossings); do not edit -->",
        "",
        "# The crossing grid",
        "",
        f"Run: `make crossings` (`signoff sim {CONFIG} {' '.join(BENCHES)} --corner "
        f"<the 16 grid points and tt> --at band=0,1 --samples 0`, once on the bench's bond wires "
        f"and once more with `--at lbond=0 --at rbond=0`, a stiff supply at the IP's pins) on "
        f"{datetime.date.today().isoformat()}, design at {commit}, run folder `{run_dir}` "
        f"(the stiff supply's under `stiff/`). "
        "Every figure is from the drawn core's extraction (capacitance only) with the other "
        "blocks as schematics; the silicon columns are from the silicon estimate (the "
        "extraction less the signal MIMs' plate-to-plate overlap). Each point runs with its "
        "process's trim code. Peak figures are signed (the gain peak above the centre is "
        "positive); the rows judge their magnitude.",
        "",
    ]
    for band in BANDS:
        for s in SUPPLIES:
            lines += [f"## Band {band} ({'1.85' if band == 0 else '2.45'} GHz), {s.words}", "",
                      "| point | corner | " + " | ".join(c[0] for c in COLUMNS) + " |",
                      "|---|---|" + "---|" * len(COLUMNS)]
            for name in names:
                cells = []
                for _, bench, fig, _, limit, aim in COLUMNS:
                    v = got[name, band][bench + s.suffix][fig]
                    mark = "" if judge(v, limit) else " (miss)"
                    if not mark and aim and not judge(v, aim):
                        mark = " (aim)"
                    cells.append(f"{v:.2f}{mark}")
                lines.append(f"| {name} | {describe(points[name])} | " + " | ".join(cells) + " |")
            lines.append("")
    lines += ["## Worst point of each row", "",
              "The rows on the stiff supply carry the suffix _stiff.", "",
              "| row | limit | aim | worst | where | points that miss the limit | points that miss the aim |",
              "|---|---|---|---|---|---|---|"]
    for s in SUPPLIES:
        for _, bench, fig, row, limit, aim in COLUMNS:
            runs = [(got[n, b][bench + s.suffix][fig], n, b) for n in names for b in BANDS]
            v, n, b = max(runs, key=lambda r: badness(r[0], limit))
            miss = [f"{n} b{b} ({x:.2f})" for x, n, b in runs if not judge(x, limit)]
            miss_aim = [f"{n} b{b} ({x:.2f})" for x, n, b in runs if aim and judge(x, limit)
                        and not judge(x, aim)]
            lines.append(f"| {row + s.suffix} | {bound_text(limit)} | {bound_text(aim) if aim else '-'} | "
                         f"{v:.2f} | {n} band {b} | {', '.join(miss) or 'none'} | "
                         f"{', '.join(miss_aim) or 'none'} |")
    lines.append("")
    spans = {}
    for s in SUPPLIES:
        for bench in ("ac", "silicon"):
            vals = [got[n, 0][bench + s.suffix]["peak_offset_pct"] for n in names if n != "tt"]
            spans[bench + s.suffix] = (min(vals), max(vals))
    lo = min(span[0] for span in spans.values())
    hi = max(span[1] for span in spans.values())
    lines += ["## Band 0's peak span over the grid", "",
              f"On the bond wires, extraction: {spans['ac'][0]:+.2f} to {spans['ac'][1]:+.2f} %; "
              f"silicon estimate: {spans['silicon'][0]:+.2f} to {spans['silicon'][1]:+.2f} %. "
              f"On the stiff supply, extraction: {spans['ac_stiff'][0]:+.2f} to "
              f"{spans['ac_stiff'][1]:+.2f} %; silicon estimate: {spans['silicon_stiff'][0]:+.2f} "
              f"to {spans['silicon_stiff'][1]:+.2f} %. Over both netlists and both supplies "
              f"{lo:+.2f} to {hi:+.2f} %: a span of {hi - lo:.2f} % about a midpoint of "
              f"{(lo + hi) / 2:+.2f} %, so that a tank centred there reads at most "
              f"{(hi - lo) / 2:.2f} % at the grid's ends.", ""]
    return "\n".join(lines)



def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=8)
    ap.add_argument("--from-run", type=Path)
    ap.add_argument("--out", type=Path, default=ROOT / "doc" / "crossings.md")
    args = ap.parse_args()
    corners, _ = load(CONFIG)
    tt = next((c for c in corners if c["name"] == "tt"), None)
    if tt is None:
        sys.exit(f"crossings.py: {CONFIG} has no tt corner")
    points = {"tt": tt, **grid_points(CONFIG)}
    run_dir = args.from_run or ROOT / "build" / "crossings"
    if args.from_run is None:
        run_grid(list(points), args.jobs, run_dir)
    got = figures(run_dir, list(points))
    args.out.write_text(table(points, got, run_dir.relative_to(ROOT) if run_dir.is_relative_to(ROOT)
                              else run_dir) + "\n")
    print(f"crossings.py: wrote {args.out}")


if __name__ == "__main__":
    main()
