"""Strict readers of ngspice output.

Benches write ASCII raw files (`set filetype=ascii`, `write FILE vectors`). A raw file is read
whole and checked against its own header: the number of variables, the number of points, the
kind of every value. Anything short of that raises MeasurementError; nothing is guessed.
"""
import math
import re
from pathlib import Path

import numpy as np

from . import MeasurementError

_HEADER_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points")


def number(text, where):
    """A finite float from text, or MeasurementError naming where it was read."""
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: not a finite number: {text!r}")
    return value


def read_raw(path):
    """Read one ASCII raw file of one plot. Returns (plotname, {vector name: numpy array}).

    Complex plots give complex arrays. The file must hold exactly the points that its header
    announces, each with every variable; a missing or extra value, or a value that isn't a
    number, raises MeasurementError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such raw file")
    text = path.read_text(errors="strict")
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: does not end with a newline (truncated)")
    lines = text.splitlines()
    header = {}
    i = 0
    while i < len(lines) and lines[i] != "Variables:":
        key, sep, value = lines[i].partition(":")
        if not sep:
            raise MeasurementError(f"{path}:{i + 1}: header line without a key: {lines[i]!r}")
        header[key.strip()] = value.strip()
        i += 1
    missing = [k for k in _HEADER_KEYS if k not in header]
    if missing or i == len(lines):
        raise MeasurementError(f"{path}: header incomplete (missing {missing or ['Variables:']})")
    try:
        nvar = int(header["No. Variables"])
        npts = int(header["No. Points"])
    except ValueError:
        raise MeasurementError(f"{path}: unreadable counts in the header") from None
    if nvar < 1 or npts < 1:
        raise MeasurementError(f"{path}: empty plot ({nvar} variables, {npts} points)")
    is_complex = "complex" in header["Flags"].split()
    names = []
    for j in range(nvar):
        i += 1
        if i >= len(lines):
            raise MeasurementError(f"{path}: variable list cut short at {j} of {nvar}")
        parts = lines[i].split()
        if len(parts) < 3 or parts[0] != str(j):
            raise MeasurementError(f"{path}:{i + 1}: garbled variable line {lines[i]!r}")
        names.append(parts[1])
    i += 1
    if i >= len(lines) or lines[i] != "Values:":
        raise MeasurementError(f"{path}: no 'Values:' line after the variables")
    tokens = " ".join(lines[i + 1:]).split()
    # Each point is: its index, then nvar values (a complex value is 're,im').
    expected = npts * (nvar + 1)
    if len(tokens) != expected:
        raise MeasurementError(
            f"{path}: {len(tokens)} tokens where {npts} points of {nvar} variables need {expected}"
            " (truncated or garbled)")
    data = np.empty((npts, nvar), dtype=complex if is_complex else float)
    k = 0
    for p in range(npts):
        if tokens[k] != str(p):
            raise MeasurementError(f"{path}: point {p} is numbered {tokens[k]!r}")
        k += 1
        for v in range(nvar):
            where = f"{path}: point {p}, {names[v]}"
            if is_complex:
                re_s, sep, im_s = tokens[k].partition(",")
                if not sep:
                    raise MeasurementError(f"{where}: not a complex value: {tokens[k]!r}")
                data[p, v] = complex(number(re_s, where), number(im_s, where))
            else:
                data[p, v] = number(tokens[k], where)
            k += 1
    return header["Plotname"], {name: data[:, v] for v, name in enumerate(names)}


def vector(vectors, name, path="raw file"):
    """One vector by name, case-insensitive; raises MeasurementError if it is absent."""
    for key, value in vectors.items():
        if key.lower() == name.lower():
            return value
    raise MeasurementError(f"{path}: no vector {name!r} (have: {', '.join(vectors)})")


_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text):
    """Figures printed as 'name = value' lines; other lines are passed over."""
    figures = {}
    for n, line in enumerate(text.splitlines(), 1):
        m = _FIGURE.match(line)
        if m:
            figures[m.group(1)] = number(m.group(2), f"line {n}")
    return figures
