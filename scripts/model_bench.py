#!/usr/bin/env python3
"""The model bench (row model): at one corner and band, the model's block runs, the model built
from them, and the whole amplifier's .ac and .noise at the same corner, then the model's gain
against the transistors'.

A command bench (signoff runs it once for each corner and band): every simulation is a deck
between signoff's header ($SIGNOFF_HEADER) and netlist ($SIGNOFF_NETLIST), run here in its own
folder under $SIGNOFF_DIR:

    blocks/   the model's block runs (model/blocks.py): every block at its operating point,
              every RF pin a port; admittances, noise, DC sweeps
    ac/       benches/ac.sp as the ac row runs it (scripts/benchdeck.py), read by benches/post.py
    noise/    benches/noise.sp, likewise

Prints, as name = value:

    gain_error_db         |model gain - transistor gain| at the centre, dB (the row)
    model_gain_db         the model's gain from v_avail at the centre
    model_s11_db          the model's worst S11 within 50 MHz of the centre
    model_peak_error_pct  the model's gain peak against the centre
    model_nf_db           the model's noise figure at the centre
    model_k_min           the model's least Rollett K over 0.1-6 GHz
    model_iip3_dbm        the model's two-tone IIP3 (tones 50 MHz apart)
    blocks_gain_error_db  the same distance for the measured blocks joined with the remainder
                          that the named elements leave (a check of the block runs, no more)
    transistor_*          the same figures from the ac and noise decks on the transistors
    hand_*                the architecture's hand equations from the model's elements
    par_*                 the model's parameters (model/parameters.py)

and writes the model (model/store.py) into $SIGNOFF_DIR for the sweeps. Any failed or garbled
simulation, or a figure that can't be formed, exits 1.

The model's figures are its named elements' (the design equations, element values taken at the
centre); the remainder (model/amplifier.py) enters only the blocks' check and the sweeps.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from rfmeas import BAND_CENTRES_HZ, MeasurementError, ngspice  # noqa: E402
from benchdeck import bench_text, deck, load_post, post_figures, run, signoff_run  # noqa: E402
from model import amplifier, blocks, equations, nonlinear, parameters, store  # noqa: E402

def transistor_figures(top, header, netlist, params):
    """The ac and noise rows' figures on the transistors, from their own decks and post script."""
    post = load_post()
    figures = {}
    for name, keys in (("ac", ("gain_db", "s11_db", "peak_error_pct", "peak_offset_pct")),
                       ("noise", ("nf_db",))):
        folder = top / name
        run(folder, deck(header, netlist, bench_text(name), params))
        got = post_figures(post, name, folder)
        missing = [k for k in keys if k not in got]
        if missing:
            raise MeasurementError(f"the {name} deck's post script printed no {', '.join(missing)}")
        figures.update({k: got[k] for k in keys})
    return figures


def model_figures(amp, runs):
    """The model's own figures at the centre (its named elements: the design equations), its
    hand equations and its parameters; and the gain of the measured blocks joined with their
    remainder, which checks that the block runs hold the whole amplifier."""
    ac = amplifier.ac_figures(amp, named_only=True)
    figures = {f"model_{k}": v for k, v in ac.items()}
    figures["model_nf_db"], _ = amplifier.noise_figure(amp, named_only=True)
    figures["model_k_min"], _ = amplifier.k_min(amp, named_only=True)
    figures["model_iip3_dbm"] = nonlinear.iip3_dbm(amp, tr=nonlinear.Transfers(amp, named_only=True))
    figures["blocks_gain_db"] = amplifier.ac_figures(amp)["gain_db"]
    figures["model_noise_accounting"] = amplifier.noise_accounting(runs)
    figures.update(equations.hand_figures(amp))
    figures.update({f"par_{k}": v for k, v in parameters.named(amp, runs).items()})
    return figures


def main():
    try:
        top, header, netlist, params = signoff_run()
        if not os.environ.get("SIGNOFF_TEMP"):
            raise MeasurementError("not set: SIGNOFF_TEMP")
        band, temp_c = params["band"], float(os.environ["SIGNOFF_TEMP"])
        fc = BAND_CENTRES_HZ[band]
        probes = blocks.probes(netlist)
        folder = top / "blocks"
        log = run(folder, blocks.deck(header, netlist, probes, fc, params))
        volts = {k: v for k, v in ngspice.read_figures(log).items() if k.startswith("vrep_")}
        dc_log = run(folder / "dc", blocks.dc_deck(header, netlist, probes, volts, params))
        if ngspice.read_figures(dc_log).get("dc_runs_done") != 1:
            raise MeasurementError(f"{folder / 'dc'}: the DC sweeps did not finish")
        runs = blocks.read(folder, log, probes, fc)
        amp = amplifier.from_block_runs(runs, band, temp_c)
        figures = model_figures(amp, runs)
        tr = transistor_figures(top, header, netlist, params)
    except MeasurementError as e:
        print(f"model_bench: {e}", file=sys.stderr)
        return 1
    out = {"gain_error_db": abs(figures["model_gain_db"] - tr["gain_db"]),
           "blocks_gain_error_db": abs(figures["blocks_gain_db"] - tr["gain_db"])}
    out.update({k: figures[k] for k in ("model_gain_db", "model_s11_db", "model_peak_error_pct",
                                        "model_nf_db", "model_k_min", "model_iip3_dbm")})
    out.update({f"transistor_{k}": v for k, v in tr.items()})
    out["s11_error_db"] = figures["model_s11_db"] - tr["s11_db"]
    out["peak_offset_diff_pct"] = figures["model_peak_offset_pct"] - tr["peak_offset_pct"]
    out["nf_error_db"] = figures["model_nf_db"] - tr["nf_db"]
    out.update({k: v for k, v in figures.items() if k not in out})
    store.save(amp, top, out, {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": params["vdd"],
                               "temp_c": temp_c, "process_index": params["process_index"],
                               "process": os.environ.get("SIGNOFF_PROCESS", ""),
                               "res": os.environ.get("SIGNOFF_RES", ""), "band": band})
    for key, value in out.items():
        print(f"{key} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
