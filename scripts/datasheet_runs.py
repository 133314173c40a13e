"""The datasheet's runs: the `signoff sim` runs that scripts/touchstone.py and
scripts/datasheet_plots.py start, and what each run folder says of itself.

A run is one `signoff sim signoff/piano_tank.toml BENCH --corner ... --at band=... --samples 0`
into a folder of its own; each corner and band then has its folder
RUN/spec/BENCH/CORNER_band_B.0 with the deck as run (run.sp), the cells (cells.spice) and what
the deck and its post wrote. Nothing here is guessed: a folder, file or line that is missing
raises RunError, and the scripts exit non-zero on it.
"""
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from rfmeas import ngspice  # noqa: E402
from trim import load  # noqa: E402

CONFIG = "signoff/piano_tank.toml"
EXTRACTED_MARK = "* lna_core, extracted by the project"


class RunError(Exception):
    """A run that failed, or a run folder that lacks what it should hold."""


def corners(config=CONFIG):
    """{name: corner} of a configuration with its includes, in file order."""
    found, _ = load(config)
    return {c["name"]: c for c in found}


def describe(corner):
    """The corner in words: process, passives, supply, temperature."""
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    passives = f"{res} passives" if res == cap else f"{res} resistors, {cap} capacitors"
    return (f"{corner['process']} MOS, {passives}, {float(corner['vdd']):g} V, "
            f"{float(corner['temp']):g} C")


def command(bench, names, bands, jobs, out, config=CONFIG):
    cmd = ["signoff", "sim", config, bench, "--corner", ",".join(names)]
    if bands is not None:
        cmd += ["--at", "band=" + ",".join(str(b) for b in bands)]
    return cmd + ["--samples", "0", "-j", str(jobs), "--out", str(out)]


def run(bench, names, bands, jobs, out, config=CONFIG):
    """Start one signoff sim run into out (emptied by signoff first); returns its command line.

    Exit 1 is a row missed at some corner, which the figures show and the caller may judge; a
    run with no figure, a post that failed, or any other exit raises RunError."""
    cmd = command(bench, names, bands, jobs, out, config)
    print("$ " + " ".join(cmd), flush=True)
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "sim.log").write_text(proc.stdout + proc.stderr)
    broken = [x for x in proc.stdout.splitlines() if "not measured" in x or "exited with" in x]
    if proc.returncode not in (0, 1) or broken:
        raise RunError(f"{' '.join(cmd)} failed (exit {proc.returncode}):\n"
                       + "\n".join(broken or [proc.stdout[-3000:], proc.stderr[-3000:]]))
    missed = [x for x in proc.stdout.splitlines() if x.startswith("row ") and ", missed" in x]
    if proc.returncode == 1 and not missed:
        raise RunError(f"{' '.join(cmd)} exited 1 with no row missed:\n{proc.stdout[-3000:]}{proc.stderr[-3000:]}")
    return cmd, missed


def folder(out, bench, name, band):
    """The run folder of one corner and band (band None: a bench run without --at band)."""
    leaf = name if band is None else f"{name}_band_{float(band):.1f}"
    path = Path(out) / "spec" / bench / leaf
    if not path.is_dir():
        raise RunError(f"no run of {bench} at {name}" + ("" if band is None else f" band {band}")
                       + f" ({path})")
    return path


def need(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: missing")
    return path


def figures(run_dir, log="post.log"):
    return ngspice.read_figures(need(Path(run_dir) / log).read_text())


def check_extracted(run_dir):
    """The run simulated the drawn core's extraction: its cells say so of lna_core."""
    cells = need(Path(run_dir) / "cells.spice").read_text().splitlines()
    if EXTRACTED_MARK not in cells:
        raise RunError(f"{run_dir}: lna_core is not the extraction in this run ({EXTRACTED_MARK!r} absent)")


_PARAM = r"^\.param\s+{}\s*=\s*(\S+)\s*$"


def deck_facts(run_dir, corner):
    """What the run's deck says of its corner and trim: the process index, the trim code and its
    bits, checked against the corner's supply and temperature and against its passives."""
    text = need(Path(run_dir) / "run.sp").read_text()
    lines = text.splitlines()

    def last_param(name):
        values = [m.group(1) for x in lines if (m := re.match(_PARAM.format(name), x))]
        if not values:
            raise RunError(f"{run_dir}/run.sp: no .param {name}")
        return values[-1]

    pindex = int(float(last_param("process_index")))
    vdd = float(last_param("vdd"))
    temps = [float(m.group(1)) for x in lines if (m := re.match(r"^\.temp\s+(\S+)\s*$", x))]
    if abs(vdd - float(corner["vdd"])) > 1e-9 or not temps or abs(temps[-1] - float(corner["temp"])) > 1e-9:
        raise RunError(f"{run_dir}/run.sp: supply or temperature is not the corner {corner['name']}'s")
    rescap = re.findall(r"rescap/res_(\w+?)__cap_(\w+?)\.spice", text)
    if not rescap:
        raise RunError(f"{run_dir}/run.sp: no passive corner included")
    want = (corner.get("res", "typical"), corner.get("cap", "typical"))
    if rescap[0] != want:
        raise RunError(f"{run_dir}/run.sp: passives {rescap[0]}, not the corner's {want}")
    expr = [x for x in lines if re.match(r"^\.param\s+trim_code\s*=", x)]
    if len(expr) != 1:
        raise RunError(f"{run_dir}/run.sp: {len(expr)} trim_code lines, not one")
    m = re.match(r"^\.param\s+trim_code\s*=\s*\{(.*)\}\s*$", expr[0])
    body = m.group(1) if m else ""
    pairs = re.findall(r"process_index\s*==\s*(\d+)\s*\?\s*(\d+)\s*:", body)
    default = re.search(r":\s*(\d+)\s*$", body)
    if not pairs or default is None:
        raise RunError(f"{run_dir}/run.sp: unreadable trim_code line {expr[0]!r}")
    code = next((int(c) for p, c in pairs if int(p) == pindex), int(default.group(1)))
    return {"process_index": pindex, "trim_code": code, "trim_bits": f"{code // 2}{code % 2}"}


def design_version():
    proc = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                          capture_output=True, text=True)
    return proc.stdout.strip() or "unknown"


def today():
    return datetime.date.today().isoformat()
