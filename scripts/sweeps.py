#!/usr/bin/env python3
"""The model's sweeps (make sweeps; outside CI): what transistors are too slow for, on the model
that the model bench builds from its block runs at each point (model/).

    blocker   a wanted tone at each band's centre under an out-of-band blocker 100-500 MHz
              above or below it, swept in level: the wanted tone's gain compression, from the
              devices' second- and third-order terms (model/nonlinear.py), at tt
    cascade   the amplifier with a mixer, at tt: NF by Friis and IIP3 by the cascaded
              intercept (model/cascade.py), for an assumed mixer (MIXER_* below)
    peak      the band-0 gain peak at every point of the crossing grid (ss and ff MOS, low and
              high passives, 1.62 and 1.98 V, -40 and 105 C: 16 points), split into its shares:
              from tt, the MIM (Csw), the oxide (Cmos), the junctions and overlaps on the tank
              (each taken from the point's process at 1.8 V, 27 C), the rest of the process (the
              active circuit's pull, the other passives), the temperature (the point's process at
              1.8 V, from 27 C to the point's), the supply (from 1.8 V to the point's). The shares
              add up to the point's peak less tt's.

The grid's four processes are the configuration's corners with those pairings (each with its own
process_index and so its trim code): ss_hot (ss, high passives), x_ss_low_lv_hot (ss, low), ff_cold
(ff, low), x_ff_high_hv_cold (ff, high); supply and temperature are set with --at. The runs:

    signoff sim signoff/piano_tank.toml model --corner tt --at band=0,1 --samples 0 -j $SWEEPS_JOBS
    signoff sim signoff/piano_tank.toml model --corner ss_hot,x_ss_low_lv_hot,ff_cold,x_ff_high_hv_cold \\
        --at band=0 --at vdd=1.62,1.98 --at temp=-40,105 --samples 0 -j $SWEEPS_JOBS
    signoff sim signoff/piano_tank.toml model --corner ss_hot,x_ss_low_lv_hot,ff_cold,x_ff_high_hv_cold \\
        --at band=0 --at vdd=1.8 --at temp=-40,27,105 --samples 0 -j $SWEEPS_JOBS

Each model bench run leaves its model in its run folder (model/store.py), which is read here
before the next run empties the folder. Writes doc/sweeps.md (the tables) and doc/sweeps.png (the
plot), each saying what made it and from which runs.
"""
import datetime
import os
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rfmeas import BAND_CENTRES_HZ, MeasurementError  # noqa: E402
from model import amplifier, cascade, nonlinear, store  # noqa: E402

CONFIG = "signoff/piano_tank.toml"
GRID_CORNERS = ("ss_hot", "x_ss_low_lv_hot", "ff_cold", "x_ff_high_hv_cold")
PASSIVES = {"ss_hot": "high", "x_ss_low_lv_hot": "low", "ff_cold": "low", "x_ff_high_hv_cold": "high"}
RUNS = [["--corner", "tt", "--at", "band=0,1"],
        ["--corner", ",".join(GRID_CORNERS), "--at", "band=0", "--at", "vdd=1.62,1.98", "--at", "temp=-40,105"],
        ["--corner", ",".join(GRID_CORNERS), "--at", "band=0", "--at", "vdd=1.8", "--at", "temp=-40,27,105"]]
RUN_DIR = ROOT / "build/signoff/piano_tank.sim.model/spec/model"

# The mixer after the amplifier: not designed here, assumed (a CMOS active mixer of 1 kohm input)
MIXER_NF_DB = 12.0            # noise figure for a source of the amplifier's output impedance
MIXER_IIP3_DBM = -10.0        # intercept as power per tone in its 1 kohm input (0.32 V rms)

BLOCKER_OFFSETS_HZ = (-500e6, -400e6, -300e6, -200e6, -100e6, 100e6, 200e6, 300e6, 400e6, 500e6)
BLOCKER_LEVELS_DBM = np.arange(-40.0, -4.5, 0.5)   # to third order: read to about 1 dB

MIM = ("csw",)                                 # the switched MIM capacitor, tank-sd
OXIDE = ("cmos",)                              # lna_cmos: the tank's MOS capacitor and its Rcg
PLAN = ("wire_tank_coil", "wire_tank_out", "rg1", "bond_wires")   # the model's own constants
SHARES = ("mim", "oxide", "junctions", "rest", "temperature", "supply")


JOBS = os.environ.get("SWEEPS_JOBS", "2")   # cores for the model bench's runs (one thread each)


def command(extra):
    return ["signoff", "sim", CONFIG, "model", *extra, "--samples", "0", "-j", JOBS]


def run_and_load(extra):
    """One signoff sim of the model bench; the models its runs left, keyed by where they ran."""
    cmd = command(extra)
    print("sweeps:", " ".join(cmd), flush=True)
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    if proc.returncode != 0:
        raise MeasurementError(f"{' '.join(cmd)} failed:\n{proc.stdout[-3000:]}{proc.stderr[-3000:]}")
    out = {}
    for folder in sorted(RUN_DIR.iterdir()):
        amp, figures, meta = store.load(folder)
        key = (meta["corner"], round(meta["vdd"], 3), round(meta["temp_c"], 1), meta["band"])
        out[key] = (amp, figures, meta)
    if not out:
        raise MeasurementError(f"{' '.join(cmd)} left no model runs in {RUN_DIR}")
    return out


def peak(amp):
    return amplifier.ac_figures(amp)["peak_offset_pct"]


def substitute(base, other, names):
    """base with the named elements taken from other (the rest, and the remainder, base's)."""
    taken = {name: other.element(name) for name in names}
    return amplifier.replace(base, elements=[taken.get(e.name, e) for e in base.elements])


def junctions(amp):
    """The two-terminal elements on the tank and on the switch's drain other than the MIM, the
    MOS capacitor and the plan's wires: the devices' junctions and overlaps, the wires of the
    extraction, the resistors' own capacitance. Where a device's current makes a pair's split
    between a branch and a shunt move from run to run (the cascode's bias from vdd into tank),
    the capacitances of the group still add up to the same total."""
    return [e.name for e in amp.elements if isinstance(e, amplifier.Parallel) and {"tank", "sd"} & {e.a, e.b}
            and e.name not in MIM + OXIDE + PLAN]


def substitute_c(base, other, names):
    """base with the named elements' capacitances taken from other (their conductances base's)."""
    c = {name: other.element(name).c for name in names}
    return amplifier.replace(base, elements=[amplifier.replace(e, c=c[e.name]) if e.name in c else e
                                             for e in base.elements])


def peak_shares(tt, ref, hot_cold, point):
    """The point's band-0 peak offset less tt's, as shares that add up to it (percent of fc):
    from tt's model, one group at a time taken from the point's process at 1.8 V and 27 C (ref):
    the MIM, the oxide, the junctions' capacitances, then the rest of the process (the devices'
    transconductances and conductances, the other passives, the remainder: ref itself); then the
    temperature (to the process at 1.8 V and the point's temperature), then the supply (to the
    point)."""
    steps = [tt]
    steps.append(substitute(steps[-1], ref, MIM))
    steps.append(substitute(steps[-1], ref, OXIDE))
    steps.append(substitute_c(steps[-1], ref, junctions(tt)))
    steps += [ref, hot_cold, point]
    peaks = [peak(a) for a in steps]
    out = {k: peaks[i + 1] - peaks[i] for i, k in enumerate(SHARES)}
    out["total"] = peaks[-1] - peaks[0]
    return out


def blocker_table(amps):
    rows, curves = [], {}
    for band in (0, 1):
        amp = amps[band]
        tr = nonlinear.Transfers(amp)
        fc = amp.fc
        for off in BLOCKER_OFFSETS_HZ:
            p1 = nonlinear.blocker_1db_dbm(amp, fc, fc + off, tr)
            c20 = nonlinear.compression_db(amp, fc, fc + off, -20.0, tr)
            rows.append((band, off, p1, c20))
            curves[(band, off)] = [nonlinear.compression_db(amp, fc, fc + off, p, tr) for p in BLOCKER_LEVELS_DBM]
    return rows, curves


def main():
    try:
        tt = run_and_load(RUNS[0])
        grid = run_and_load(RUNS[1])
        refs = run_and_load(RUNS[2])
    except MeasurementError as e:
        print(f"sweeps: {e}", file=sys.stderr)
        return 1
    amps_tt = {b: tt[("tt", 1.8, 27.0, b)][0] for b in (0, 1)}
    figs_tt = {b: tt[("tt", 1.8, 27.0, b)][1] for b in (0, 1)}

    # blocker
    brows, curves = blocker_table(amps_tt)

    # cascade
    crows = []
    for b in (0, 1):
        gains = cascade.lna_gains(amps_tt[b])
        nf, ip3 = figs_tt[b]["model_nf_db"], figs_tt[b]["model_iip3_dbm"]
        ch = cascade.chain(nf, ip3, gains, MIXER_NF_DB, MIXER_IIP3_DBM)
        crows.append((b, nf, ip3, cascade.db(gains["g_avail"]), cascade.db(gains["g_transducer"]),
                      gains["zout"], ch["nf_db"], ch["iip3_dbm"]))

    # peak shares over the grid
    prows = []
    for corner in GRID_CORNERS:
        ref = refs[(corner, 1.8, 27.0, 0)][0]
        for temp in (-40.0, 105.0):
            hot_cold = refs[(corner, 1.8, temp, 0)][0]
            for vdd in (1.62, 1.98):
                point, figs, meta = grid[(corner, vdd, temp, 0)]
                shares = peak_shares(amps_tt[0], ref, hot_cold, point)
                prows.append({"corner": corner, "mos": meta["process"], "passives": PASSIVES[corner],
                              "vdd": vdd, "temp": temp, "model": peak(point),
                              "transistor": figs["transistor_peak_offset_pct"],
                              "gain_error": figs["gain_error_db"], **shares})

    write_doc(brows, crows, prows, figs_tt)
    write_plot(curves, prows)
    return 0


def write_doc(brows, crows, prows, figs_tt):
    runs = "\n".join("    " + " ".join(command(r)) for r in RUNS)
    date = datetime.date.today().isoformat()
    lines = [
        f"<!-- generated by scripts/sweeps.py (make sweeps) on {date}; do not edit -->",
        "# The model's sweeps",
        "",
        "Every figure here is the Python model's (`model/`), built by the model bench from its block",
        "runs on the extracted core at each point, except the column marked as the transistors'",
        "(the same bench's .ac run of the whole amplifier). Made by `scripts/sweeps.py` from:",
        "",
        runs,
        "",
        "![the model's sweeps](sweeps.png)",
        "",
        "Plot: generated by `scripts/sweeps.py` (make sweeps) from the same runs. Left, the model's",
        "compression of a wanted tone at each band's centre under a blocker 100, 300 and 500 MHz",
        "above (solid) and below (dashed) it, at tt, to third order (valid to about 1 dB). Right,",
        "the model's band-0 gain peak at the 16 crossing points, split into its shares.",
        "",
        "## Blocker (model, tt)",
        "",
        "The wanted tone's gain compression from M1's, the cascode's and both followers' second- and",
        "third-order terms through the loop (`model/nonlinear.py`); the blocker's level is its",
        "available power from the 50 ohm port.",
        "",
        "| band | blocker offset (MHz) | blocker for 1 dB compression (dBm) | compression at -20 dBm (dB) |",
        "|---|---|---|---|",
    ]
    for band, off, p1, c20 in brows:
        # above 0 dBm a third-order figure says nothing: the blocker compresses less than that
        level = f"{p1:.1f}" if p1 <= 0 else "above 0"
        lines.append(f"| {band} | {off / 1e6:+.0f} | {level} | {c20:.3f} |")
    lines += [
        "",
        "## Cascade with a mixer (model, tt)",
        "",
        f"Assumed mixer (not designed here): noise figure {MIXER_NF_DB:.0f} dB for a source of the",
        f"amplifier's output impedance, IIP3 {MIXER_IIP3_DBM:.0f} dBm as power per tone in its 1 kohm",
        "input. NF by Friis (second reference, section 2.1.5) with the amplifier's available gain;",
        "IIP3 by the cascaded intercept (second reference, section 2.2.3) with its transducer gain",
        "into the mixer's 1 kohm (`model/cascade.py`).",
        "",
        "| band | amplifier NF (dB) | amplifier IIP3 (dBm) | available gain (dB) | transducer gain (dB) | output impedance (ohm) | chain NF (dB) | chain IIP3 (dBm) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for b, nf, ip3, ga, gt, zout, cnf, cip3 in crows:
        lines.append(f"| {b} | {nf:.2f} | {ip3:.2f} | {ga:.2f} | {gt:.2f} | {zout.real:.1f} {zout.imag:+.1f}j "
                     f"| {cnf:.2f} | {cip3:.2f} |")
    lines += [
        "",
        "## Band-0 peak over the crossing grid (model)",
        "",
        f"The model's peak offset at tt is {figs_tt[0]['model_peak_offset_pct']:+.2f} %",
        f"(transistors {figs_tt[0]['transistor_peak_offset_pct']:+.2f} %). Shares in percent of",
        "1.85 GHz, from tt's model to the point's, one group at a time taken from the point's",
        "process at 1.8 V and 27 C: the MIM (Csw); the oxide (lna_cmos's Cmos with its Rcg); the",
        "junctions (the capacitance of every other element on tank and on the switch's drain:",
        "junctions, overlaps, the extraction's wires, the resistors' own); the rest of the process",
        "(the devices' transconductances and conductances, so the loop's pull, the resistors, Cin",
        "and Cc, what the named elements leave of the block runs). Then the temperature (the",
        "process at 1.8 V, from 27 C to the point's: every element moves, the loop's pull with",
        "them), then the supply (from 1.8 V to the point's).",
        "They add up to the model's offset less tt's. The transistors' offset is the same bench's",
        ".ac run; gain error is the row's figure there.",
        "",
        "| MOS | passives | vdd (V) | temp (C) | model peak (%) | transistors' peak (%) | "
        + " | ".join(SHARES) + " | gain error (dB) |",
        "|---" * (7 + len(SHARES)) + "|",
    ]
    for r in prows:
        lines.append(f"| {r['mos']} | {r['passives']} | {r['vdd']:.2f} | {r['temp']:.0f} | {r['model']:+.2f} | "
                     f"{r['transistor']:+.2f} | " + " | ".join(f"{r[k]:+.2f}" for k in SHARES)
                     + f" | {r['gain_error']:.4f} |")
    span = [r["model"] for r in prows]
    tspan = [r["transistor"] for r in prows]
    lines += ["", f"Span of the model's band-0 peak over the grid: {min(span):+.2f} to {max(span):+.2f} %"
              f" (transistors {min(tspan):+.2f} to {max(tspan):+.2f} %).", ""]
    out = ROOT / "doc" / "sweeps.md"
    out.write_text("\n".join(lines))
    print(f"wrote {out.relative_to(ROOT)}")


def write_plot(curves, prows):
    fig, (ax_b, ax_p) = plt.subplots(1, 2, figsize=(10, 4.2))
    colours = {100e6: "tab:blue", 300e6: "tab:orange", 500e6: "tab:green"}
    for (band, off), comp in curves.items():
        if abs(off) not in colours or band != 0:
            continue
        ax_b.plot(BLOCKER_LEVELS_DBM, comp, color=colours[abs(off)], ls="-" if off > 0 else "--",
                  label=f"{off / 1e6:+.0f} MHz")
    ax_b.axhline(1.0, color="k", lw=0.8, ls=":")
    ax_b.set_ylim(-0.2, 1.5)
    ax_b.set_xlabel("blocker, available power (dBm)")
    ax_b.set_ylabel("wanted tone's compression (dB)")
    ax_b.set_title("model, tt, band 0: blocker compression")
    ax_b.legend(fontsize=7)
    ax_b.grid(True, lw=0.4)
    keys = SHARES
    x = np.arange(len(prows))
    pos = np.zeros(len(prows))
    neg = np.zeros(len(prows))
    for k in keys:
        v = np.array([r[k] for r in prows])
        ax_p.bar(x, np.where(v > 0, v, 0), bottom=pos, label=k)
        ax_p.bar(x, np.where(v < 0, v, 0), bottom=neg, color=ax_p.patches[-1].get_facecolor())
        pos += np.where(v > 0, v, 0)
        neg += np.where(v < 0, v, 0)
    ax_p.plot(x, [r["total"] for r in prows], "k.", label="model, less tt")
    ax_p.set_xticks(x, [f"{r['mos']} {r['passives'][0]} {r['vdd']:.2f} {r['temp']:.0f}" for r in prows],
                    rotation=90, fontsize=6)
    ax_p.set_ylabel("band-0 peak shift from tt (% of 1.85 GHz)")
    ax_p.set_title("model: the peak's shares over the crossing grid")
    ax_p.legend(fontsize=6, ncol=2)
    ax_p.grid(True, axis="y", lw=0.4)
    fig.tight_layout()
    out = ROOT / "doc" / "sweeps.png"
    fig.savefig(out, dpi=80, metadata={
        "Title": "piano-tank model sweeps",
        "Description": "generated by scripts/sweeps.py (make sweeps) from: "
                       + " ; ".join(" ".join(command(r)) for r in RUNS),
        "Software": "scripts/sweeps.py"})
    print(f"wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
