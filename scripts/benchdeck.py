"""Decks of the row benches run by a command bench: the bench's own deck between signoff's header
and netlist, with the parameters that must win written last.

The drawn core's inner nets are named by the hierarchy in its schematic (xdut.xcore.xfb.sfb) and
flat in its extracted netlist (xdut.xcore.xfb_sfb, signoff's x1/n -> x1_n); a deck that ties an
element to an inner net is written with the schematic's names and renamed here to the netlist's.
Used by the trim search's bench (scripts/trim_bench.py), the follower bench
(scripts/follower_bench.py) and the silicon bench (scripts/silicon_bench.py).
"""
import contextlib
import importlib.util
import io
import os
import re
import subprocess
from pathlib import Path

from rfmeas import MeasurementError, ngspice

ROOT = Path(__file__).resolve().parent.parent
SUPPLY_PARAMS = ("lbond", "rbond")
CORE_INNER = re.compile(r"\bxdut\.xcore\.(x\w+)\.(\w+)")


def bench_text(name):
    """A bench deck with its relative includes made absolute (the run folder is elsewhere)."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    return re.sub(r"^(\.include\s+)(?!/)(\S+)", lambda m: f"{m.group(1)}{ROOT / m.group(2)}",
                  text, flags=re.MULTILINE)


def signoff_run():
    """(run folder, header, netlist, the corner's and band's params) of a command bench run at one
    corner and band, from signoff's environment, with the supply's leads where the row sets them;
    MeasurementError naming what is not set."""
    need = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
            "SIGNOFF_PROCESS_INDEX", "SIGNOFF_BAND")
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise MeasurementError(f"not set: {', '.join(missing)}")
    params = {"vdd": float(os.environ["SIGNOFF_VDD"]),
              "process_index": int(float(os.environ["SIGNOFF_PROCESS_INDEX"])),
              "band": int(float(os.environ["SIGNOFF_BAND"]))}
    # the supply's leads (benches/fixture.inc: lbond, rbond), where the row sets them
    for name in SUPPLY_PARAMS:
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value:
            params[name] = float(value)
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], params)


def load_post():
    """benches/post.py as a module, so that a command bench reads each row as its bench does."""
    spec = importlib.util.spec_from_file_location("bench_post", ROOT / "benches" / "post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def post_figures(post, name, folder):
    """The figures that benches/post.py's function for bench `name` prints from a run folder."""
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        post.POSTS[name](folder)
    return ngspice.read_figures(out.getvalue())


def core_is_flat(netlist):
    """Whether the netlist holds lna_core as one flat subcircuit (extracted) or with its blocks."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+lna_core\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise MeasurementError(f"{netlist} defines no lna_core")
    return not re.search(r"^x\S*\s.*\blna_(input|feedback|tank)\s*$", body.group(1),
                         re.MULTILINE | re.IGNORECASE)


def for_netlist(text, netlist):
    """The deck with the core's inner nets named as the netlist names them."""
    return CORE_INNER.sub(r"xdut.xcore.\1_\2", text) if core_is_flat(netlist) else text


def deck(header, netlist, body, params):
    """header, netlist, the bench's deck less its .end, then the parameters that win."""
    lines = for_netlist(body, netlist).rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise MeasurementError("a bench deck does not end with .end")
    last = " ".join(f"{k}={v}" for k, v in params.items())
    return "\n".join([f"* {lines[0].lstrip('* ')}", f".include {header}",
                      f".include {netlist}", *lines[1:-1], f".param {last}", ".end", ""])


def run(folder, text):
    """One ngspice run of one deck in its own folder; its log, or an error if ngspice failed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    if proc.returncode != 0 or re.search(r"\berror\b", log, re.IGNORECASE):
        raise MeasurementError(f"ngspice failed in {folder}, see run.log")
    return log
