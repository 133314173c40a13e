"""An Amplifier written to and read from a run folder (model.json and model.npz), so that the
sweeps can take the model that a bench run made at each corner. Written by the model bench into
its own run folder under build/; nothing here is committed or shared between benches."""
import json
from dataclasses import asdict, fields
from pathlib import Path

import numpy as np

from rfmeas import MeasurementError

from . import elements as el
from .amplifier import Amplifier

KINDS = {cls.__name__: cls for cls in (el.Parallel, el.Series, el.Coil, el.SeriesRL, el.Gm)}


def save(amp, folder, figures=None, meta=None):
    """meta: where the run was (corner, vdd, temperature, process index), for the sweeps."""
    folder = Path(folder)
    doc = {"meta": meta or {}, "fc": amp.fc, "band": amp.band, "temp_c": amp.temp_c, "op": amp.op, "fits": amp.fits,
           "elements": [{"kind": type(e).__name__, **asdict(e)} for e in amp.elements],
           "noise": [{"name": n.name, "currents": [list(c) for c in n.currents]} for n in amp.noise],
           "taylor": {d: [[m, n, c] for (m, n), c in t.items()] for d, t in amp.taylor.items()},
           "figures": figures or {}}
    (folder / "model.json").write_text(json.dumps(doc, indent=1))
    np.savez(folder / "model.npz", f=amp.f, remainder=amp.remainder)


def load(folder):
    """The Amplifier, the figures and the run's meta that a model bench run left in its folder."""
    folder = Path(folder)
    try:
        doc = json.loads((folder / "model.json").read_text())
        arrays = np.load(folder / "model.npz")
    except (OSError, ValueError) as e:
        raise MeasurementError(f"{folder}: no readable model ({e})") from None
    els = []
    for d in doc["elements"]:
        cls = KINDS[d.pop("kind")]
        els.append(cls(**{f.name: d[f.name] for f in fields(cls)}))
    noise = [el.Noise(n["name"], tuple((a, float(x)) for a, x in n["currents"])) for n in doc["noise"]]
    taylor = {d: {(int(m), int(n)): c for m, n, c in t} for d, t in doc["taylor"].items()}
    amp = Amplifier(arrays["f"], doc["fc"], doc["band"], doc["temp_c"], els, arrays["remainder"],
                    noise, doc["op"], taylor, doc["fits"])
    return amp, doc["figures"], doc["meta"]
