"""lna_ctrl's truth table and the RTL bench that reads it (architecture: Control logic and
power-down).

The table (tests/cases/lna_ctrl_truth.csv) holds every input vector once, with the outputs of
the decode as the architecture writes it (Blocks, lna_ctrl); the transistor block bench's post
script reads it through benches/post.py, which refuses a table that is not that. The RTL
bench's script (scripts/ctrl_rtl_bench.py) and the bench itself fail loudly, with no figure, on a
missing table, a missing tool or an unparsed line. Needs iverilog and vvp on the PATH: a check
that can't run fails."""
import importlib.util
import itertools
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

TRUTH = ROOT / "tests" / "cases" / "lna_ctrl_truth.csv"
SCRIPT = ROOT / "scripts" / "ctrl_rtl_bench.py"


def load_post():
    spec = importlib.util.spec_from_file_location("bench_post", ROOT / "benches" / "post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def decode(band, trim0, trim1, pd):
    """The architecture's equations (Blocks, lna_ctrl): sw, en_b0, en_b1, en_t0, en_t1, pd_b."""
    pd_b = 1 - pd
    return (pd_b & (1 - band), pd_b & (1 - band), pd_b & band, pd_b & trim0, pd_b & trim1, pd_b)


def need(name):
    exe = shutil.which(name)
    if exe is None:
        pytest.fail(f"{name} is not on PATH: a check that can't run fails")
    return exe


def test_truth_table_is_the_decode_over_every_vector():
    table = load_post().ctrl_truth(TRUTH)
    vectors = list(itertools.product((0, 1), repeat=4))
    assert sorted(table) == vectors
    for vector in vectors:
        assert table[vector] == decode(*vector), f"vector {vector}"


def test_truth_table_rows_in_the_order_the_block_bench_applies():
    # the block bench's vector k holds band in bit 0, trim0 in 1, trim1 in 2 and pd in 3
    rows = [x for x in TRUTH.read_text().splitlines() if x and not x.startswith("#")][1:]
    got = [tuple(int(f) for f in row.split(",")[:4]) for row in rows]
    assert got == [(k & 1, k >> 1 & 1, k >> 2 & 1, k >> 3 & 1) for k in range(16)]


@pytest.mark.parametrize("damage", ["duplicate", "missing", "header", "not_a_bit"])
def test_post_reader_refuses_a_damaged_table(tmp_path, damage):
    post = load_post()
    lines = TRUTH.read_text().splitlines()
    if damage == "duplicate":
        lines.append(lines[-1])
    elif damage == "missing":
        lines.pop()
    elif damage == "header":
        lines = [x.replace("trim0", "trim_0") for x in lines]
    else:
        lines[-1] = lines[-1][:-1] + "2"
    bad = tmp_path / "truth.csv"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.MeasurementError):
        post.ctrl_truth(bad)


def copy_of_project(tmp_path, with_table=True):
    root = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", root / "rtl")
    (root / "scripts").mkdir(parents=True)
    shutil.copy(SCRIPT, root / "scripts")
    (root / "tests" / "cases").mkdir(parents=True)
    if with_table:
        shutil.copy(TRUTH, root / "tests" / "cases")
    return root


def run_script(root, tmp_path, path=None):
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")}
    if path is not None:
        env["PATH"] = path
    return subprocess.run([sys.executable, str(root / "scripts" / "ctrl_rtl_bench.py")],
                          cwd=root, env=env, capture_output=True, text=True)


def test_bench_script_prints_the_figures_on_the_decode(tmp_path):
    for tool in ("iverilog", "vvp", "verilator"):
        need(tool)
    proc = run_script(copy_of_project(tmp_path), tmp_path)
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.splitlines() == ["failures = 0", "vectors = 16", "unknown_outputs = 0",
                                        "pd_off_errors = 0", "lint_warnings = 0"]


def test_bench_script_fails_on_a_missing_table(tmp_path):
    proc = run_script(copy_of_project(tmp_path, with_table=False), tmp_path)
    assert proc.returncode != 0
    assert " = " not in proc.stdout
    assert "truth table" in proc.stderr


def test_bench_script_fails_on_a_missing_tool(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    proc = run_script(copy_of_project(tmp_path), tmp_path, path=str(empty))
    assert proc.returncode != 0
    assert " = " not in proc.stdout
    assert "not on PATH" in proc.stderr


@pytest.mark.parametrize("damage", ["unparsed", "duplicate", "missing"])
def test_rtl_bench_stops_on_a_damaged_table(tmp_path, damage):
    iverilog, vvp = need("iverilog"), need("vvp")
    lines = TRUTH.read_text().splitlines()
    if damage == "unparsed":
        lines[-1] += ",0"
    elif damage == "duplicate":
        lines.append(lines[-1])
    else:
        lines.pop()
    bad = tmp_path / "truth.csv"
    bad.write_text("\n".join(lines) + "\n")
    subprocess.run([iverilog, "-g2012", "-o", str(tmp_path / "tb.vvp"),
                    str(ROOT / "rtl" / "tb_lna_ctrl.sv"), str(ROOT / "rtl" / "lna_ctrl.sv")],
                   check=True, capture_output=True)
    proc = subprocess.run([vvp, "-n", str(tmp_path / "tb.vvp"), f"+truth={bad}"],
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert "failures = " not in proc.stdout
