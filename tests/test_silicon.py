"""scripts/silicon.py: the silicon estimate removes exactly the signal MIMs' plate-to-plate
capacitance from lna_core, and fails on a netlist that holds none.

A small core in the extraction's form: a signal MIM from a to b with its plate overlap C1, a MIM
from c to vss (decoupling) with its overlap C2, and a wire C3 from a to c. Only C1 goes; a
schematic core, with no parasitic capacitance between a and b, can't give an estimate."""
import sys

import pytest

from conftest import ROOT
from rfmeas import MeasurementError

sys.path.insert(0, str(ROOT / "scripts"))
from silicon import estimate  # noqa: E402

CORE = """* extracted
.subckt lna_core a b c vss
X1 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 c vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1
C1 a b 0.31p
C2 c vss 40f
C3 a c 1f
.ends
.subckt other a b
C9 a b 1p
.ends
"""


def test_only_the_signal_plates_overlap_goes():
    text, removed = estimate(CORE)
    assert removed == ["C1 a b 0.31p"]
    assert "C1 a b" not in text
    for kept in ("C2 c vss 40f", "C3 a c 1f", "C9 a b 1p", "X1 a b sky130_fd_pr__cap_mim_m3_1"):
        assert kept in text


def test_a_core_without_the_overlap_fails():
    with pytest.raises(MeasurementError):
        estimate(CORE.replace("C1 a b 0.31p\n", ""))


def test_a_netlist_without_lna_core_fails():
    with pytest.raises(MeasurementError):
        estimate(CORE.replace("lna_core", "lna_other"))
