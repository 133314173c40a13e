"""The datasheet's reader of a sign-off run (scripts/datasheet.py): a run that failed, a partial
run, a run of other files than those that stand, or a run without its figures, must stop the
datasheet, never fill it."""
import hashlib
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402


def write_run(folder, inputs, verdict="PASS", not_run=()):
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": verdict, "inputs": inputs,
                                                    "not_run": list(not_run)}))
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\ngain,tt band=0,15.9,dB,schematic\n")


def digest(path):
    return hashlib.sha256((ROOT / path).read_bytes()).hexdigest()


def test_run_of_the_files_as_they_stand_is_read(tmp_path):
    write_run(tmp_path, {"benches/ac.sp": digest("benches/ac.sp")})
    _, rows, _ = datasheet.load_run(tmp_path)
    assert [r["value"] for r in rows["gain"]] == ["15.9"]


def test_run_of_a_changed_file_fails(tmp_path):
    write_run(tmp_path, {"benches/ac.sp": "0" * 64})
    with pytest.raises(SystemExit, match="benches/ac.sp changed"):
        datasheet.load_run(tmp_path)


def test_run_without_values_fails(tmp_path):
    write_run(tmp_path, {})
    (tmp_path / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit, match="values.csv"):
        datasheet.load_run(tmp_path)


@pytest.mark.parametrize("verdict", ["FAIL", "ERROR", "PARTIAL"])
def test_run_that_did_not_pass_fails(tmp_path, verdict):
    write_run(tmp_path, {"benches/ac.sp": digest("benches/ac.sp")}, verdict=verdict)
    with pytest.raises(SystemExit, match=f"ended {verdict}"):
        datasheet.load_run(tmp_path)


def test_open_run_is_read(tmp_path):
    write_run(tmp_path, {"benches/ac.sp": digest("benches/ac.sp")}, verdict="OPEN")
    _, rows, _ = datasheet.load_run(tmp_path)
    assert rows["gain"]


def test_partial_run_fails(tmp_path):
    write_run(tmp_path, {"benches/ac.sp": digest("benches/ac.sp")}, not_run=["drc"])
    with pytest.raises(SystemExit, match="left checks out"):
        datasheet.load_run(tmp_path)
