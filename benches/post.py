#!/usr/bin/env python3
"""Post scripts of piano-tank's benches: read what a deck wrote in $SIGNOFF_DIR (or the folder
given as the second argument) and print its figures as 'name = value' lines.

usage: python3 benches/post.py ac|noise|iip3|sp|tank|cmos|supply|loop|ctrl [RUN_DIR]
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rfmeas import MeasurementError  # noqa: E402
from rfmeas import ngspice, noise, sparams, twotone  # noqa: E402
from rfmeas.worst import worst_within  # noqa: E402

S11_HALF_SPAN_HZ = 50e6     # the s11 row: within 50 MHz of each centre
IIP3_PIN_DBM = -30.0        # the iip3 bench: -30 dBm available per tone
RS = 50.0


def say(name, value):
    print(f"{name} = {value:.6g}")


def figures_file(run, name, keys):
    """The 'name = value' figures that a deck wrote to run/name; every key must be there."""
    path = run / name
    figures = ngspice.read_figures(path.read_text()) if path.is_file() else {}
    missing = [k for k in keys if k not in figures]
    if missing:
        raise MeasurementError(f"{path}: the deck wrote no {', '.join(missing)}")
    return figures


def centre(run):
    return figures_file(run, "fc.txt", ("fc",))["fc"]


def at(freqs, f, what):
    k = int(np.argmin(np.abs(freqs - f)))
    if abs(freqs[k] - f) > 1e-6 * f:
        raise MeasurementError(f"the sweep has no point at {what} {f:.6e} Hz")
    return k


def peak_frequency(f, y):
    """The sweep's maximum of y, refined by a parabola through it and its two neighbours."""
    kp = int(np.argmax(y))
    if kp in (0, len(f) - 1):
        raise MeasurementError(f"the curve peaks at the sweep's edge ({f[kp]:.4e} Hz)")
    y0, y1, y2 = y[kp - 1:kp + 2]
    shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    return f[kp] + shift * (f[kp + 1] - f[kp])


def post_tank(run):
    fc = centre(run)
    _, vec = ngspice.read_raw(run / "tank.raw")
    f = np.real(ngspice.vector(vec, "frequency"))
    z = np.abs(ngspice.vector(vec, "v_tank"))          # 1 A ac into the tank: |Z| in ohm
    f0 = peak_frequency(f, z)
    say("f0_hz", f0)
    say("f0_error_pct", (f0 - fc) / fc * 100)
    say("zl_ohm", z[at(f, fc, "the centre")])


def post_cmos(run):
    """The cmos bench: R_ch from a kit device of Cmos's geometry beside the cell, C and Rcg + Rpo
    from the deck's own nets (tank, cg), which survive the cell's extraction (benches/cmos.sp)."""
    figures = figures_file(run, "cmos.txt", ("cmos_gds_s", "cmos_c_f", "cmos_rcg_ohm"))
    r_ch = 1.0 / figures["cmos_gds_s"]
    c = figures["cmos_c_f"]
    w = 2 * np.pi * 2.45e9
    half_k = np.sqrt(1j * w * r_ch * c) / 2
    y = 1j * w * c * np.tanh(half_k) / half_k
    say("c_kept_pct", 100 * float(np.imag(y) / w / c))
    say("q_line", float(np.imag(y) / np.real(y)))
    say("rcg_cover", figures["cmos_rcg_ohm"] / (r_ch / 12))


def post_ac(run):
    fc = centre(run)
    _, vec = ngspice.read_raw(run / "ac.raw")
    f = np.real(ngspice.vector(vec, "frequency"))
    v_in = ngspice.vector(vec, "v_in")
    v_out = ngspice.vector(vec, "v_out")
    gain = sparams.db20(v_out)                      # v_avail = 1 V
    s11 = sparams.db20(sparams.gamma_from_port(v_in, 1.0))
    kc = at(f, fc, "the centre")
    f_worst, s11_worst = worst_within(f, s11, fc, S11_HALF_SPAN_HZ)
    f_peak = peak_frequency(f, gain)
    say("gain_db", gain[kc])
    say("s11_db", s11_worst)
    say("s11_worst_hz", f_worst)
    say("s11_centre_db", s11[kc])
    say("peak_error_pct", abs(f_peak - fc) / fc * 100)
    say("peak_offset_pct", (f_peak - fc) / fc * 100)
    say("peak_gain_db", float(np.max(gain)))


BLOCKS = ("xin", "xfb", "xtank", "xcmos", "xcoil", "xout", "xbias", "xctrl", "xcore")
# instances that count with a block: lna_cmos's losses (design/cmos_loss.spice, Rcg and Rpo) beside
# the drawn cell, in the top level
SHARES_WITH = {"xcmos_loss": "xcmos"}


def block_of(name):
    """The block a noise contribution belongs to, from its instance path (onoise_..xdut.xin...).
    The drawn core's extraction is flat (xdut.xcore.x12), so there its input stage, feedback and
    tank count together, as xcore; on its schematic each has its own share."""
    parts = [SHARES_WITH.get(p, p) for p in name.lower().replace("onoise_", "", 1).split(".")]
    for p in parts:
        if p in BLOCKS and p != "xcore":
            return p
    return "xcore" if "xcore" in parts else "other"


def post_noise(run):
    _, vec = ngspice.read_raw(run / "noise.raw")
    total = ngspice.vector(vec, "onoise_spectrum")
    inp = ngspice.vector(vec, "inoise_spectrum")
    src = ngspice.vector(vec, "onoise_rsrc")
    load = ngspice.vector(vec, "onoise_rmix")
    f = noise.noise_factor(total, inp, src, RS, onoise_excluded=(load,))
    say("nf_db", float(noise.nf_db(f)[0]))
    # Shares of F-1 by block (design review R1), from the per-device contributions.
    h2 = float(total[0] ** 2 / inp[0] ** 2)
    # Device totals only: a name that extends another name (its .id, .rg, _thermal parts) is a
    # part of that device's total and is not counted again.
    names = [k for k in vec if k.lower().startswith("onoise") and k.lower() != "onoise_spectrum"]
    totals = [k for k in names if not any(k != p and k.startswith((p + ".", p + "_")) for p in names)]
    contrib = {k: vec[k] for k in totals if k.lower() not in ("onoise_rsrc", "onoise_rmix")}
    groups = {b: (lambda n, b=b: block_of(n) == b) for b in BLOCKS}
    for b, v in noise.shares(contrib, groups, RS, h2).items():
        say(f"nf_share_{b[1:] if b.startswith('x') else b}", v)


def post_iip3(run):
    fc = centre(run)
    _, vec = ngspice.read_raw(run / "iip3.raw")
    t = np.real(ngspice.vector(vec, "time"))
    v = np.real(ngspice.vector(vec, "v_out"))
    r = twotone.iip3(t, v, fc, IIP3_PIN_DBM)
    say("iip3_dbm", r["iip3_dbm"])
    say("im3_dbc", r["im3_dbc"])


def post_sp(run):
    _, vec = ngspice.read_raw(run / "sp.raw")
    f, s = sparams.two_port_from_vectors(vec)
    k = sparams.rollett_k(s)
    mu = sparams.mu_factor(s)
    i = int(np.argmin(k))
    say("k_min", k[i])
    say("k_min_hz", f[i])
    say("mu_min", float(np.min(mu)))


def post_supply(run):
    _, vec = ngspice.read_raw(run / "supply.raw")
    f = np.real(ngspice.vector(vec, "frequency"))
    z = np.abs(ngspice.vector(vec, "z_supply"))         # 1 A ac between vdd and vss: |Z| in ohm
    kp = int(np.argmax(z))
    if kp in (0, len(f) - 1):
        raise MeasurementError(f"the supply impedance peaks at the sweep's edge ({f[kp]:.4e} Hz)")
    half = z[kp] / np.sqrt(2)
    lo = np.nonzero(z[:kp] < half)[0]
    hi = np.nonzero(z[kp:] < half)[0]
    if len(lo) == 0 or len(hi) == 0:
        raise MeasurementError("the supply peak has no -3 dB point inside the sweep")
    # -3 dB points by linear interpolation on a log-frequency axis
    def cross(i, j):
        x = np.log(f[[i, j]])
        y = z[[i, j]]
        return float(np.exp(x[0] + (half - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))
    f_lo = cross(lo[-1], lo[-1] + 1)
    f_hi = cross(kp + hi[0] - 1, kp + hi[0])
    say("supply_f0_hz", f[kp])
    say("supply_zpk_ohm", z[kp])
    say("supply_q", f[kp] / (f_hi - f_lo))


def tian_loop_gain(v_g1m_v, i_brk_v, v_g1m_i, i_brk_i):
    """Loop gain T of a loop broken at one wire, by Tian's method (M. Tian, V. Visvanathan,
    J. Hantgan and K. Kundert, "Striving for small-signal stability", IEEE Circuits and Devices
    Magazine 17(1), 2001), from two ac runs at the break: a series voltage source of 1 V from
    the return side (g1p, +) to the forward side (g1m, -), and 1 A injected into the forward
    side with that source at 0 V. The arguments are v(g1m) and the source's current (from g1p
    through the source to g1m) of the voltage run, then of the current run. With the loop's
    two-port at the break written as currents into the network, i_x = a v_x + b v_y (forward
    side) and i_y = c v_x + d v_y (return side), T = (b + c) / (a + d): Bode's return ratio, so
    that closed-loop responses go as 1 / (1 + T), and 1 + T = 0 exactly where the joined circuit
    has its natural frequencies. In the standard form of the method (source's + side as x),
    T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) + V1 + I2)); here V1 = -v(g1m), I1 = i, V2 = v(g1m),
    I2 = -i, because the bench's source has the return side as +."""
    v1 = -np.asarray(v_g1m_v)
    i1 = np.asarray(i_brk_v)
    v2 = np.asarray(v_g1m_i)
    i2 = -np.asarray(i_brk_i)
    q = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return -1.0 / (1.0 - 1.0 / q)


def loop_margins(f, t):
    """Phase margin, gain margin and crossovers of a loop gain T (return ratio) over f.

    Crossovers are where |T| passes 1 (log-interpolated); the phase margin is the least of
    180 - |arg T| there, or 180 if |T| < 1 everywhere (no crossover). Phase crossings are where
    arg T passes +-180 degrees; the gain margin is the least of -20 log |T| there, or None if the
    phase never gets there. |T| must be below 1 at both ends of the sweep."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    mag = np.abs(t)
    if mag[0] >= 1 or mag[-1] >= 1:
        raise MeasurementError("the loop gain is 1 or more at an end of the sweep")
    db = 20 * np.log10(mag)
    ph = np.degrees(np.unwrap(np.angle(t)))
    lf = np.log(f)
    crossings = []
    for k in np.nonzero(np.diff(np.sign(db)) != 0)[0]:
        s = db[k] / (db[k] - db[k + 1])
        p = ph[k] + s * (ph[k + 1] - ph[k])
        wrapped = (p + 180.0) % 360.0 - 180.0
        crossings.append((float(np.exp(lf[k] + s * (lf[k + 1] - lf[k]))), 180.0 - abs(wrapped)))
    margins = []
    turns = np.floor((ph + 180.0) / 360.0)          # which odd multiple of 180 lies below
    for k in np.nonzero(np.diff(turns) != 0)[0]:
        edge = 360.0 * max(turns[k], turns[k + 1]) - 180.0
        s = (edge - ph[k]) / (ph[k + 1] - ph[k])
        margins.append((float(np.exp(lf[k] + s * (lf[k + 1] - lf[k]))), -(db[k] + s * (db[k + 1] - db[k]))))
    pm = min(crossings, key=lambda c: c[1]) if crossings else (None, 180.0)
    gm = min(margins, key=lambda m: m[1]) if margins else (None, None)
    return {"pm_deg": pm[1], "f_cross_hz": pm[0], "gm_db": gm[1], "f_gm_hz": gm[0],
            "crossovers": len(crossings)}


def post_loop(run):
    fc = centre(run)
    for port, tag in (("open", ""), ("50", "_50")):
        _, vv = ngspice.read_raw(run / f"loop_{port}_v.raw")
        _, vi = ngspice.read_raw(run / f"loop_{port}_i.raw")
        f = np.real(ngspice.vector(vv, "frequency"))
        if not np.allclose(f, np.real(ngspice.vector(vi, "frequency"))):
            raise MeasurementError("the two injections were run on different sweeps")
        t = tian_loop_gain(ngspice.vector(vv, "v_g1m"), ngspice.vector(vv, "i_brk"),
                           ngspice.vector(vi, "v_g1m"), ngspice.vector(vi, "i_brk"))
        m = loop_margins(f, t)
        say(f"pm_deg{tag}", m["pm_deg"])
        if m["f_cross_hz"] is not None:
            say(f"f_cross_hz{tag}", m["f_cross_hz"])
        if m["gm_db"] is not None:
            say(f"gm_db{tag}", m["gm_db"])
            say(f"f_gm_hz{tag}", m["f_gm_hz"])
        kc = int(np.argmin(np.abs(np.log(f / fc))))
        kp = int(np.argmax(np.abs(t)))
        say(f"t_centre{tag}", float(np.abs(t[kc])))
        say(f"t_centre_deg{tag}", float(np.degrees(np.angle(t[kc]))))
        say(f"t_peak{tag}", float(np.abs(t[kp])))
        say(f"f_t_peak_hz{tag}", f[kp])
        say(f"return_min{tag}", float(np.min(np.abs(1 + t))))


# lna_ctrl's truth table, which the RTL bench (rtl/tb_lna_ctrl.sv) reads too, and the transistor
# decode's levels that benches/blocks/ctrl_vectors.sp writes beside it.
CTRL_TRUTH = Path(__file__).resolve().parent.parent / "tests" / "cases" / "lna_ctrl_truth.csv"
CTRL_INPUTS = ("band", "trim0", "trim1", "pd")
CTRL_OUTPUTS = ("sw", "en_b0", "en_b1", "en_t0", "en_t1", "pd_b")
CTRL_RAIL_SHARE = 0.1       # a level within 10 % of the supply from its rail


def ctrl_table(path, output):
    """A control table: '#' comments, the header band,...,pd_b, then one row per input vector,
    the 16 vectors of band, trim0, trim1 and pd each once. Inputs are 0 or 1; output(text, where)
    reads an output field. Returns {(band, trim0, trim1, pd): (sw, en_b0, en_b1, en_t0, en_t1,
    pd_b)}; a missing file, another header, a short or long row, a vector given twice or missing
    raises MeasurementError."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    header = ",".join(CTRL_INPUTS + CTRL_OUTPUTS)
    rows = {}
    seen_header = False
    for n, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{n}"
        if line.startswith("#"):
            continue
        if not seen_header:
            if line.strip() != header:
                raise MeasurementError(f"{where}: the header is not {header}")
            seen_header = True
            continue
        fields = line.strip().split(",")
        if len(fields) != len(CTRL_INPUTS) + len(CTRL_OUTPUTS):
            raise MeasurementError(f"{where}: not {len(CTRL_INPUTS) + len(CTRL_OUTPUTS)} fields: {line!r}")
        if any(f not in ("0", "1") for f in fields[:len(CTRL_INPUTS)]):
            raise MeasurementError(f"{where}: an input that is not 0 or 1: {line!r}")
        vector = tuple(int(f) for f in fields[:len(CTRL_INPUTS)])
        if vector in rows:
            raise MeasurementError(f"{where}: vector {vector} given twice")
        rows[vector] = tuple(output(f, where) for f in fields[len(CTRL_INPUTS):])
    if not seen_header:
        raise MeasurementError(f"{path}: no header line")
    if len(rows) != 2 ** len(CTRL_INPUTS):
        raise MeasurementError(f"{path}: {len(rows)} vectors, not the {2 ** len(CTRL_INPUTS)} each once")
    return rows


def ctrl_bit(text, where):
    if text not in ("0", "1"):
        raise MeasurementError(f"{where}: an output that is not 0 or 1: {text!r}")
    return int(text)


def ctrl_truth(path=CTRL_TRUTH):
    """lna_ctrl's truth table: {(band, trim0, trim1, pd): the six outputs, 0 or 1}."""
    return ctrl_table(path, ctrl_bit)


def post_ctrl(run):
    """Every vector's six levels (fractions of the supply) against the truth table: a 1 must be
    within 10 % of vdd, a 0 within 10 % of vss."""
    truth = ctrl_truth()
    levels = ctrl_table(run / "ctrl_levels.txt", ngspice.number)
    errors = 0
    for vector, want in sorted(truth.items()):
        for name, bit, level in zip(CTRL_OUTPUTS, want, levels[vector]):
            if abs(level - bit) > CTRL_RAIL_SHARE:
                errors += 1
                inputs = " ".join(f"{k} {v}" for k, v in zip(CTRL_INPUTS, vector))
                print(f"vector {inputs}: {name} at {level:.3f} of vdd, the table says {bit}",
                      file=sys.stderr)
    say("ctrl_vectors", len(levels))
    say("ctrl_vector_errors", errors)


POSTS = {"ac": post_ac, "noise": post_noise, "iip3": post_iip3, "sp": post_sp,
         "tank": post_tank, "cmos": post_cmos,
         "supply": post_supply, "loop": post_loop, "ctrl": post_ctrl}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in POSTS:
        print(__doc__, file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print(f"post.py: no run folder (argument or SIGNOFF_DIR): {folder!r}", file=sys.stderr)
        return 2
    run = Path(folder)
    try:
        POSTS[argv[1]](run)
    except MeasurementError as e:
        print(f"post.py {argv[1]}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
