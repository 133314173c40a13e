"""Truncated or garbled ngspice output must fail, loudly; a whole file reads back exactly."""
import pytest

from conftest import run_ngspice
from rfmeas import MeasurementError, ngspice
from test_pad import sp_of_pad


@pytest.fixture
def raw(tmp_path):
    return sp_of_pad(tmp_path)


def test_a_whole_raw_file_reads(raw):
    plot, vec = ngspice.read_raw(raw)
    assert plot == "SP Analysis"
    assert len(ngspice.vector(vec, "frequency")) == 21
    assert set(k.lower() for k in vec) == {"frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"}


@pytest.mark.parametrize("keep", [0.3, 0.6, 0.95, 0.999])
def test_truncated_raw_fails(raw, keep):
    text = raw.read_text()
    raw.write_text(text[: int(len(text) * keep)])
    with pytest.raises(MeasurementError):
        ngspice.read_raw(raw)


@pytest.mark.parametrize("garble", [
    lambda s: s.replace("e-01,", "e-0x,", 1),                 # a mangled number
    lambda s: s.replace("No. Points: 21", "No. Points: 22"),  # header against data
    lambda s: s.replace("No. Variables: 5", "No. Variables: 4"),
    lambda s: s.replace("Values:", "Valeurs:"),
    lambda s: s.replace("\t1\ts_1_1", "\t1\t"),                # a variable without a name
    lambda s: s.replace("e-01,", "e-01 ", 1),                 # a complex value cut in two
    lambda s: s.replace("e+08", "nan", 1),                    # not finite
    lambda s: s + "Title: another plot\n",
])
def test_garbled_raw_fails(raw, garble):
    text = raw.read_text()
    bad = garble(text)
    assert bad != text, "the garbling did not change the file"
    raw.write_text(bad)
    with pytest.raises(MeasurementError):
        ngspice.read_raw(raw)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasurementError):
        ngspice.read_raw(tmp_path / "none.raw")


def test_figures_reader_refuses_garbage_values():
    assert ngspice.read_figures("gain_db = 16.5\nnoise\n") == {"gain_db": 16.5}
    with pytest.raises(MeasurementError):
        ngspice.read_figures("gain_db = 16.5dB\n")
