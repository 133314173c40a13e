#!/usr/bin/env python3
"""The control decode's RTL bench (rows ctrl_rtl_*): lna_ctrl's self-checking bench and its reset
test in Icarus, and a Verilator lint of the decode (architecture: Control logic and power-down).

A command bench with no_corners: RTL has no process, supply or temperature. In $SIGNOFF_DIR it
compiles rtl/tb_lna_ctrl.sv and rtl/tb_lna_ctrl_reset.sv with rtl/lna_ctrl.sv (iverilog -g2012),
runs both (vvp), the first on tests/cases/lna_ctrl_truth.csv, and lints rtl/lna_ctrl.sv alone
(verilator --lint-only -Wall). Prints:

    failures         wrong outputs of the decode against the truth table, plus table entries
                     that disagree with the bench's reference model
    vectors          input vectors read from the truth table and applied (16)
    unknown_outputs  outputs 'x or 'z while pd is high, the other inputs undriven, 'x or 'z
    pd_off_errors    known outputs that are high while pd is high
    lint_warnings    Verilator's warnings on the decode

It exits non-zero, printing no figure, when a tool is missing, a compile fails, a bench stops
($fatal) or does not print its last line, a figure is missing, given twice or not a whole number,
or the reset test did not step through its 65 vectors. Each tool's log stays in the run folder.

usage: SIGNOFF_DIR=FOLDER python3 scripts/ctrl_rtl_bench.py   (from the project's root)
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "lna_ctrl.sv"
TRUTH = ROOT / "tests" / "cases" / "lna_ctrl_truth.csv"
RESET_VECTORS = 65          # pd high at power-up, then 4^3 levels of band, trim0, trim1

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    pass


def tool(name):
    exe = shutil.which(name)
    if exe is None:
        raise BenchError(f"{name} is not on PATH")
    return exe


def run(cmd, folder, log_name):
    """One tool run in the run folder; its output, kept as log_name there."""
    proc = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / log_name).write_text(log)
    return proc.returncode, log


def figures(log, done, names, where):
    """The whole-number figures `names` of a bench's log, which must end with its line `done`."""
    lines = log.splitlines()
    if done not in (line.strip() for line in lines):
        raise BenchError(f"{where} did not finish (no line {done!r})")
    found = {}
    for line in lines:
        m = FIGURE.match(line)
        if not m:
            continue
        name, value = m.groups()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{where}: figure {name} is not a whole number: {value!r}")
        if name in found:
            raise BenchError(f"{where}: figure {name} printed twice")
        found[name] = int(value)
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"{where} printed no {', '.join(missing)}")
    return {n: found[n] for n in names}


def simulate(folder, iverilog, vvp, bench, done, names, plusargs=()):
    rc, log = run([iverilog, "-g2012", "-Wall", "-o", f"{bench}.vvp",
                   str(ROOT / "rtl" / f"{bench}.sv"), str(RTL)], folder, f"{bench}.compile.log")
    if rc != 0:
        raise BenchError(f"iverilog failed on {bench} (see {folder / (bench + '.compile.log')}):\n{log}")
    rc, log = run([vvp, "-n", f"{bench}.vvp", *plusargs], folder, f"{bench}.log")
    for line in log.splitlines():
        if not (FIGURE.match(line) or line.strip() == done or "$finish called" in line):
            print(f"{bench}: {line}", file=sys.stderr)
    if rc != 0:
        raise BenchError(f"{bench} stopped with exit code {rc} (see {folder / (bench + '.log')})")
    return figures(log, done, names, bench)


def lint(folder, verilator):
    rc, log = run([verilator, "--lint-only", "-Wall", "-Wno-fatal", "--top-module", "lna_ctrl",
                   str(RTL)], folder, "lint.log")
    warnings = [line for line in log.splitlines() if line.startswith("%Warning")]
    errors = [line for line in log.splitlines() if line.startswith("%Error")]
    if rc != 0 or errors:
        raise BenchError(f"verilator --lint-only failed (exit {rc}):\n{log}")
    for line in warnings:
        print(f"lint: {line}", file=sys.stderr)
    return {"lint_warnings": len(warnings)}


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set (the run folder)")
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        iverilog, vvp, verilator = tool("iverilog"), tool("vvp"), tool("verilator")
        if not TRUTH.is_file():
            raise BenchError(f"no truth table {TRUTH}")
        out = {}
        out.update(simulate(folder, iverilog, vvp, "tb_lna_ctrl", "tb_lna_ctrl: done",
                            ("vectors", "failures"), (f"+truth={TRUTH}",)))
        reset = simulate(folder, iverilog, vvp, "tb_lna_ctrl_reset", "tb_lna_ctrl_reset: done",
                         ("reset_vectors", "unknown_outputs", "pd_off_errors"))
        if reset.pop("reset_vectors") != RESET_VECTORS:
            raise BenchError(f"the reset test did not step through its {RESET_VECTORS} vectors")
        out.update(reset)
        out.update(lint(folder, verilator))
    except (BenchError, OSError) as e:
        print(f"ctrl_rtl_bench: {e}", file=sys.stderr)
        return 1
    for name in ("failures", "vectors", "unknown_outputs", "pd_off_errors", "lint_warnings"):
        print(f"{name} = {out[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
