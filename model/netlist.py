"""The amplifier's cells as the simulations see them: subcircuits read from a netlist, one cell
flattened into its devices, and devices found by the nets they touch.

The model's block runs probe the drawn core at a few inner nets (M1's drain, the feedback
follower's source, the band switch's drain) and read a few devices' operating points and noise.
The extracted core names those nets and devices as Magic numbered them (a_9222_29964#, X49), its
schematic by hierarchy (xin.d1, xin.xm1), and either may change when the layout or a size does. So
nothing here is typed by name: a net is "the drain of the nfet whose gate is the core's pin g1m",
and the netlist that the run simulates is read to find it.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from rfmeas import MeasurementError

KIT_PREFIX = "sky130_fd_pr__"


@dataclass
class Device:
    path: str            # ngspice's instance path below the deck, e.g. "xcore.x49" or "xcore.xin.xm1"
    kind: str            # "nfet", "pfet", "res", "cap", or the SPICE letter of an ideal element
    model: str
    nets: tuple          # terminals as deck nodes ("g1m", "xcore.a_9222_29964#", ...)
    params: dict = field(default_factory=dict)

    @property
    def d(self):
        return self.nets[0]

    @property
    def g(self):
        return self.nets[1]

    @property
    def s(self):
        return self.nets[2]


def _lines(text):
    """Logical lines: continuations joined, comments and blank lines dropped, lower case."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise MeasurementError(f"netlist: continuation with nothing before it: {raw!r}")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return [re.sub(r"\s*=\s*", "=", x.split(" $")[0]).lower() for x in out]


def _words(line):
    """A line's words, a quoted ('...') or braced ({...}) expression kept as part of one word."""
    words, word, depth, quoted = [], "", 0, False
    for ch in line:
        if ch == "'":
            quoted = not quoted
        elif ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
        if ch.isspace() and depth == 0 and not quoted:
            if word:
                words.append(word)
            word = ""
        else:
            word += ch
    if quoted or depth:
        raise MeasurementError(f"netlist: unbalanced quote or brace: {line!r}")
    return words + ([word] if word else [])


def subckts(text):
    """{name: (ports, body lines)} of every .subckt in a netlist text."""
    found, current = {}, None
    for line in _lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasurementError(f"netlist: .subckt {words[1]} inside {current[0]}")
            current = (words[1], [w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasurementError("netlist: .ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise MeasurementError(f"netlist: .subckt {current[0]} has no .ends")
    return found


def _kind(model, letter):
    if model.startswith(KIT_PREFIX):
        name = model[len(KIT_PREFIX):]
        for kind in ("nfet", "pfet", "res", "cap"):
            if name.startswith(kind):
                return kind
        return name
    return letter


def flatten(text, cell, instance, pins):
    """The devices of `cell` instantiated as `instance` with its ports on the deck nodes `pins`
    (a list in the cell's port order), its subcircuits expanded as ngspice expands them."""
    cells = subckts(text)
    if cell not in cells:
        raise MeasurementError(f"netlist: no .subckt {cell}")
    devices = []

    def expand(name, path, nodes):
        ports, body = cells[name]
        if len(ports) != len(nodes):
            raise MeasurementError(f"netlist: {path} joins {len(nodes)} nets to {name}'s {len(ports)} ports")
        where = dict(zip(ports, nodes))

        def net(n):
            if n in ("0", "gnd"):
                return "0"
            return where.get(n, f"{path}.{n}")

        for line in body:
            words = _words(line)
            if words[0].startswith("."):
                continue
            letter = words[0][0]
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if letter == "x":
                model, terms = plain[-1], plain[:-1]
                if model in cells:
                    expand(model, f"{path}.{words[0]}", [net(t) for t in terms])
                    continue
            elif letter in "rcl":
                model, terms = "", plain[:2]
            elif letter == "m":
                model, terms = plain[4], plain[:4]
            else:
                model, terms = "", plain[:2]
            devices.append(Device(f"{path}.{words[0]}", _kind(model, letter), model,
                                  tuple(net(t) for t in terms), params))

    expand(cell, instance, [p.lower() for p in pins])
    return devices


def one(devices, what, test):
    """The one device that passes `test`; an error naming `what` if there are none or several."""
    hits = [d for d in devices if test(d)]
    if len(hits) != 1:
        raise MeasurementError(f"netlist: {len(hits)} devices are {what} (one expected)")
    return hits[0]


def other(device, net):
    """A MOS device's diffusion net that is not `net` (drain and source as the layout drew them)."""
    if device.d == net:
        return device.s
    if device.s == net:
        return device.d
    raise MeasurementError(f"netlist: {device.path} has no diffusion on {net}")


@dataclass
class CoreNets:
    """The core's inner nets and devices that the model probes, found by what they touch."""
    d1: str          # M1's drain, the cascode's source
    sfb: str         # the feedback follower's source, where Rf and the sinks meet
    sd: str          # the band switch's drain, under Csw
    m1: Device       # input device: the nfet whose gate is g1m, its source on vss
    m2: Device       # cascode: the nfet whose gate is vcas and whose diffusion is on tank
    mfb: Device      # feedback follower: the nfet whose gate is tank, its drain on vdd_tank
    msw: Device      # band switch: the nfet whose gate is sw
    rf: Device       # feedback resistor: the resistor with a terminal on sfb
    rq: Device       # the tank's loss resistor: the resistor from tank to vdd_tank


def core_nets(netlist, instance="xcore"):
    """Find the core's inner nets in the netlist a run simulates (extracted or schematic core)."""
    text = Path(netlist).read_text()
    pins = ["rfin", "g1", "g1m", "tank", "vcas", "i_g1", "i_fb", "en_b0", "en_b1", "en_t0",
            "en_t1", "sw", "vdd", "vdd_tank", "0"]
    devs = flatten(text, "lna_core", instance, pins)
    mos = [d for d in devs if d.kind == "nfet"]
    m1 = one(mos, "M1 (gate on g1m, source on vss)", lambda d: d.g == "g1m" and "0" in (d.d, d.s))
    d1 = other(m1, "0")
    m2 = one(mos, "the cascode (gate on vcas, diffusions on tank and M1's drain)",
             lambda d: d.g == "vcas" and {d.d, d.s} == {"tank", d1})
    mfb = one(mos, "the feedback follower (gate on tank, drain on vdd_tank)",
              lambda d: d.g == "tank" and "vdd_tank" in (d.d, d.s) and d.nets[3] == "0")
    sfb = other(mfb, "vdd_tank")
    msw = one(mos, "the band switch (gate on sw)", lambda d: d.g == "sw")
    sd = other(msw, "0")
    res = [d for d in devs if d.kind == "res"]
    rf = one(res, "Rf (a resistor on the follower's source)", lambda d: sfb in d.nets[:2])
    rq = one(res, "Rq (a resistor from tank to vdd_tank)", lambda d: set(d.nets[:2]) == {"tank", "vdd_tank"})
    return CoreNets(d1, sfb, sd, m1, m2, mfb, msw, rf, rq)


def output_follower(netlist, instance="xout"):
    """lna_output's follower Mo (gate on its tank pin) and its sink (drain on out)."""
    devs = flatten(Path(netlist).read_text(), "lna_output", instance,
                   ["tank_o", "out", "i_out", "vdd_o", "0"])
    mos = [d for d in devs if d.kind == "nfet"]
    mo = one(mos, "the output follower (gate on tank)", lambda d: d.g == "tank_o")
    sink = one(mos, "the output sink (a diffusion on out, gate on i_out)",
               lambda d: d.g == "i_out" and "out" in (d.d, d.s))
    return mo, sink
