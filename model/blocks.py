"""The model's block runs: one ngspice deck that measures every block of the amplifier at one
corner and band, between signoff's header and netlist.

Every block sits at its own operating point with its real neighbours: the core with lna_bias and
lna_ctrl on its pins (the control levels from the trim table and the band, as the bench fixture
makes them), the coil, lna_cmos and lna_output's gate on the tank's DC, the output follower's
sink fed by lna_bias. For the small-signal runs the blocks are taken apart: every block's RF pin
is a port of its own, held by an ideal ac source through 1 F, and a 1 H inductor joins it to its
neighbours for DC only (at 50 MHz it is 0.3 Gohm). The ports:

    core (lna_core with lna_bias and lna_ctrl on its vdd):
        rfin g1 g1m tank vdd vdd_tank, and three inner nets found by their devices
        (model/netlist.py): d1 (M1's drain), sfb (the feedback follower's source), sd (the band
        switch's drain)
    lna_output:   tank_o (Mo's gate), out, vdd_o
    lna_cmos:     tank_m (its gate port behind Rcg and Rpo, design/cmos_loss.spice)
    coil:         vdd_l (on the core's rail vdd_tank), tank_l

One .ac sweep per port, that port at 1 V and the rest at 0 V, gives each block's short-circuit
admittance matrix Y[p, q] = current into port p for 1 V on port q (the blocks' own pins, so the
joints of the top level - Rg1, the wire loads, the supply's bond wires, the mixer load - are
not in it: the model adds them as the plan's and the bench's values). Then, with every port
held at 0 V ac, one .noise point per port at the centre gives each port's short-circuit noise
current, with every device's share, and one more for the difference of each two ports of a
block, which gives each device's correlation between them. The same deck prints the operating
point's voltage at every terminal of M1, the cascode and the two followers. Last, a deck of their
replicas alone (dc_deck: the netlist's own instance lines, on new nodes), each terminal held by a
source at that voltage, has the two terminals that the signal moves swept around the operating
point: each one's drain current over a 13 x 13 grid, for the weakly nonlinear coefficients. The
replicas draw nothing from the amplifier, and the amplifier is not re-solved at every point.

The figures are written as files in the run folder and read back strictly (rfmeas.ngspice);
a missing or garbled file raises MeasurementError.
"""
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rfmeas import MeasurementError, ngspice

from . import netlist as nl

F_START_HZ = 5e6             # the model's grid: 5 MHz to 6 GHz in 5 MHz steps, which holds the
F_STOP_HZ = 6.0e9            # ac bench's points (0.5-5 GHz, 5 MHz), the two-tone and blocker
F_STEP_HZ = 5e6              # offsets and sum frequencies, and a point near DC
DC_SWEEP_V = 0.06            # each nonlinear device's two moving terminals swept +-60 mV around
DC_STEP_V = 0.01             # its operating point, 13 x 13 points

CORE_PORTS = ("rfin", "g1", "g1m", "d1", "tank", "sfb", "sd", "vdd", "vdd_tank")
OUT_PORTS = ("tank_o", "out", "vdd_o")
CMOS_PORTS = ("tank_m",)
COIL_PORTS = ("vdd_l", "tank_l")
PORTS = CORE_PORTS + OUT_PORTS + CMOS_PORTS + COIL_PORTS
# where each port joins the amplifier's model node
MODEL_NODE = {"tank_o": "tank", "vdd_o": "vdd", "tank_m": "tank", "vdd_l": "vdd_tank", "tank_l": "tank"}
OP_PARAMS = ("id", "gm", "gds", "gmbs", "vgs", "vds", "vdsat", "cgg", "cgs", "cgd")


def grid():
    n = int(round((F_STOP_HZ - F_START_HZ) / F_STEP_HZ)) + 1
    return F_START_HZ + F_STEP_HZ * np.arange(n)


def mos_probe(device, param):
    """ngspice's name of a kit MOS parameter of a device found in the netlist."""
    return f"@m.{device.path}.m{device.model}[{param}]"


BLOCKS = {"core": CORE_PORTS, "output": OUT_PORTS, "cmos": CMOS_PORTS, "coil": COIL_PORTS}


def noise_outputs():
    """The .noise outputs: each port's short-circuit current, then the difference of each two
    ports of a block, which gives each device's correlation between the two."""
    singles = [(q, None) for q in PORTS]
    pairs = [(a, b) for ports in BLOCKS.values() for n, a in enumerate(ports) for b in ports[n + 1:]]
    return singles + pairs


def noise_file(a, b):
    return f"noise_{a}__{b}.raw" if b else f"noise_{a}.raw"


@dataclass
class Probes:
    """The nets and devices of one netlist that the deck ties to or reads."""
    core: nl.CoreNets
    mo: nl.Device
    mo_sink: nl.Device

    @property
    def nodes(self):
        return {"rfin": "rfin", "g1": "g1", "g1m": "g1m", "d1": self.core.d1, "tank": "tank",
                "sfb": self.core.sfb, "sd": self.core.sd, "vdd": "vdd", "vdd_tank": "vdd_tank",
                "tank_o": "tank_o",
                "out": "out", "vdd_o": "vdd_o", "tank_m": "tank_m", "vdd_l": "vdd_l",
                "tank_l": "tank_l"}

    @property
    def mos(self):
        """The devices whose operating point the model reads: {name: Device}."""
        c = self.core
        return {"m1": c.m1, "m2": c.m2, "mfb": c.mfb, "msw": c.msw, "mo": self.mo,
                "mo_sink": self.mo_sink}

    @property
    def nonlinear(self):
        """The devices whose drain current the model takes as a polynomial in the voltages of the
        two terminals that the signal moves (the other two sit on vss or on nodes that the model
        takes as still: M2's gate on vcas, the followers' drains on vdd_tank and vdd):
        {name: (Device, (moving net, moving net), the net the current is drawn from)}."""
        c = self.core
        return {"m1": (c.m1, ("g1m", c.d1), c.d1), "m2": (c.m2, (c.d1, "tank"), "tank"),
                "mfb": (c.mfb, ("tank", c.sfb), "vdd_tank"), "mo": (self.mo, ("tank_o", "out"), "vdd_o")}

    @property
    def noisy(self):
        """Devices whose own noise the model places between two of its nodes:
        {name: (Device, the port where its short-circuit current is read)}."""
        c = self.core
        return {"m1": (c.m1, "d1"), "m2": (c.m2, "tank"), "mfb": (c.mfb, "sfb"),
                "rf": (c.rf, "g1"), "rq": (c.rq, "tank"), "msw": (c.msw, "sd"),
                "mo": (self.mo, "out")}


def probes(netlist):
    mo, sink = nl.output_follower(netlist)
    return Probes(nl.core_nets(netlist), mo, sink)


def deck_body(p, fc):
    """The block runs' deck, less signoff's header and netlist and the parameters that win."""
    n = p.nodes
    f = grid()
    lines = [
        "* model block runs: every block of piano-tank at its operating point, every RF pin a port",
        ".param band=0",
        ".param vdd=1.8 process_index=0",
        f".include {Path(__file__).resolve().parent.parent / 'design' / 'trim.spice'}",
        f".include {Path(__file__).resolve().parent.parent / 'design' / 'cmos_loss.spice'}",
        ".param " + " ".join(f"a_{q}=0" for q in PORTS),
        "* supply: the ideal source, the two bond wires' DC drop (0.2 ohm in all), 1 H to each block;",
        "* the coil's from the core's rail vdd_tank, as the top level joins them",
        "Vvdd vdd_src 0 {vdd}",
        "Rbw vdd_src vdd_dc 0.2",
        "Lf_vdd vdd_dc vdd 1",
        "Lf_vdd_o vdd_dc vdd_o 1",
        "Lf_vdd_l vdd_tank vdd_l 1",
        "* control levels as the bench fixture makes them, from the chip's vdd",
        "Eband band 0 vdd 0 {band}",
        "Etrim0 trim0 0 vdd 0 {trim0_code}",
        "Etrim1 trim1 0 vdd 0 {trim1_code}",
        "Vpd pd 0 0",
        "Eibias ibias 0 vdd 0 0.5",
        "Xctrl band trim0 trim1 pd sw en_b0 en_b1 en_t0 en_t1 pd_b vdd 0 lna_ctrl",
        "Xbias i_g1 i_fb i_out vcas ibias pd pd_b vdd 0 lna_bias",
        "Xcore rfin g1 g1m tank vcas i_g1 i_fb en_b0 en_b1 en_t0 en_t1 sw vdd vdd_tank 0 lna_core",
        "* DC joints: rfin to vss (the source's DC path), g1 to g1m (Rg1 carries no DC), the",
        "* tank's four blocks to one DC node",
        "Lf_rfin rfin 0 1",
        "Lf_g1m g1 g1m 1",
        "Lf_tank tank tank_dc 1",
        "Lf_tank_o tank_dc tank_o 1",
        "Lf_tank_m tank_dc tank_m 1",
        "Lf_tank_l tank_dc tank_l 1",
        "Xout tank_o out i_out vdd_o 0 lna_output",
        "* lna_cmos behind its losses (design/cmos_loss.spice), as the top level joins them: the",
        "* port tank_m sees Cmos with Rcg and Rpo",
        "Xcmos_loss tank_m cg_cmos cmos_loss",
        "Xcmos cg_cmos 0 lna_cmos",
        "Xcoil vdd_l tank_l coil",
        "* ports: an ideal ac source through 1 F; Hn_ reads its current for .noise",
    ]
    for q in PORTS:
        lines += [f"Vp_{q} pp_{q} 0 dc 0 ac 0", f"Cp_{q} pp_{q} {n[q]} 1", f"Hn_{q} hn_{q} 0 Vp_{q} 1"]
    lines += ["* the .noise analyses' input, outside the circuit", "Vnin nin 0 dc 0 ac 1",
              "Rnin nin 0 1"]
    lines += [".control", "set num_threads=1", "option sparse",
              "set filetype=ascii", "op"]
    for name, dev in p.mos.items():
        for par in OP_PARAMS:
            lines += [f"let op_{name}_{par} = {mos_probe(dev, par)}", f"echo \"op_{name}_{par} = $&op_{name}_{par}\""]
    for q in PORTS:
        lines += [f"let vdc_{q} = v({n[q]})", f"echo \"vdc_{q} = $&vdc_{q}\""]
    lines += ["let isup = -i(Vvdd)", "echo \"op_i_supply = $&isup\""]
    # the replicas' terminal voltages at the operating point, for the DC sweeps' deck (dc_deck)
    lines.append("set numdgt=12")
    for name, (dev, _, _) in p.nonlinear.items():
        for t, net in zip("dgsb", dev.nets[:4]):
            if net in ("0", "vss", "gnd"):
                lines.append(f"echo \"vrep_{name}_{t} = 0\"")
            else:
                lines += [f"let vrep_{name}_{t} = v({net})", f"print vrep_{name}_{t}"]
    currents = " ".join(f"i(Vp_{q})" for q in PORTS)
    for q in PORTS:
        lines += [f"alter @Vp_{q}[acmag]=1", f"ac lin {len(f)} {f[0]:.6g} {f[-1]:.6g}",
                  f"write y_{q}.raw {currents}", f"alter @Vp_{q}[acmag]=0"]
    for a, b in noise_outputs():
        # a single-point .noise leaves its spectrum as the current plot
        out = f"v(hn_{a}, hn_{b})" if b else f"v(hn_{a})"
        lines += [f"noise {out} Vnin lin 1 {fc:.6g} {fc:.6g} 1", f"write {noise_file(a, b)} all"]
    lines += ["echo \"block_runs_done = 1\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dc_deck(header, netlist, p, volts, params):
    """The DC sweeps' deck: replicas of the nonlinear devices (the netlist's own instance lines,
    on new nodes), every terminal held by a source at the amplifier's operating-point voltage
    (volts, as the block runs printed them), the two that the signal moves swept around it,
    each one's drain current over the 13 x 13 grid. The amplifier itself is not in this deck:
    its node voltages are those sources, which is what the replicas saw when voltage-controlled
    sources copied them, and each sweep point then solves four transistors, not the whole
    amplifier. The raw files go beside the block runs' (dc_NAME.raw in the parent folder)."""
    last = " ".join(f"{k}={v}" for k, v in params.items())
    lines = ["* model DC sweeps: the nonlinear devices' replicas at the amplifier's operating point",
             f".include {header}", f".include {netlist}",
             ".param band=0", ".param vdd=1.8 process_index=0",
             f".include {Path(__file__).resolve().parent.parent / 'design' / 'trim.spice'}"]
    for name, (dev, moving, drain) in p.nonlinear.items():
        ends = [f"r{name}_{t}" for t in "dgsb"]
        for t, node_, net in zip("dgsb", ends, dev.nets[:4]):
            v = volts.get(f"vrep_{name}_{t}")
            if v is None:
                raise MeasurementError(f"the block runs printed no vrep_{name}_{t}")
            # a moving terminal's Vsweep offsets its source; Vsense reads the current that the
            # replica draws from the net the model calls its drain
            at = f"{node_}1" if net == drain else node_
            if net in moving:
                lines += [f"V{node_} {node_}0 0 dc {v:.12g}",
                          f"Vsweep_{name}_{moving.index(net)} {at} {node_}0 dc 0"]
            else:
                lines.append(f"V{node_} {at} 0 dc {v:.12g}")
            if net == drain:
                lines.append(f"Vsense_{name} {at} {node_} dc 0")
        lines.append(f"Xr{name} {' '.join(ends)} {dev.model} "
                     + " ".join(f"{k}={v}" for k, v in dev.params.items()))
    lines += [".control", "set num_threads=1", "set filetype=ascii",
              "save " + " ".join(f"i(Vsense_{name})" for name in p.nonlinear)]
    sweep = f"{-DC_SWEEP_V} {DC_SWEEP_V} {DC_STEP_V}"
    for name in p.nonlinear:
        lines += [f"dc Vsweep_{name}_0 {sweep} Vsweep_{name}_1 {sweep}",
                  f"let id_{name} = 1 * i(Vsense_{name})", f"write ../dc_{name}.raw id_{name}"]
    lines += ["echo \"dc_runs_done = 1\"", ".endc", f".param {last}", ".end", ""]
    return "\n".join(lines)


def deck(header, netlist, p, fc, params):
    """signoff's header and netlist, the block runs, then the corner's parameters, which win."""
    body = deck_body(p, fc).rstrip().splitlines()
    last = " ".join(f"{k}={v}" for k, v in params.items())
    return "\n".join([body[0], f".include {header}", f".include {netlist}", *body[1:-1],
                      f".param {last}", ".end", ""])


@dataclass
class BlockRuns:
    """What the block runs measured, as read back from their files."""
    f: np.ndarray                 # the grid, Hz
    y: np.ndarray                 # (nf, nports, nports) short-circuit admittance, S
    op: dict                      # operating point: op_<device>_<param>, vdc_<port>, op_i_supply
    noise: dict                   # {port or (port, port): {"total": A^2/Hz, source: A^2/Hz}}:
                                  # short-circuit noise at the centre, of a port or of the
                                  # difference of two ports' currents, with each source's share
    fc: float
    dc: dict                      # {device: (u1, u2, drain current)}: the DC sweeps, flat arrays
                                  # over the grid of the two moving terminals' offsets (V, A)
    probes: Probes


def _noise_by_device(vec):
    """Each noise source's short-circuit current density at the output (A/sqrt(Hz) -> A^2/Hz),
    keyed by its instance path (xcore.x49.msky130_fd_pr__nfet_01v8, xcore.x17.x0.rbody); a name
    that extends another (a device's .id, .rg, _thermal parts) is a part of that total."""
    names = [k for k in vec if k.lower().startswith("onoise") and k.lower() != "onoise_spectrum"]
    known = set(names)

    def is_part(k):
        return any(k[:i] in known for i, ch in enumerate(k) if ch in "._" and i > 7)

    totals = [k for k in names if not is_part(k)]
    out = {}
    for k in totals:
        path = re.sub(r"^onoise[._][a-z]\.", "", k.lower())
        out[path] = out.get(path, 0.0) + float(np.real(vec[k][0])) ** 2
    return out


def read(folder, log, p, fc):
    folder = Path(folder)
    figures = ngspice.read_figures(log)
    if figures.get("block_runs_done") != 1:
        raise MeasurementError(f"{folder}: the block runs did not finish")
    op = {k: v for k, v in figures.items() if k.startswith(("op_", "vdc_"))}
    want = [f"op_{n}_{q}" for n in p.mos for q in OP_PARAMS] + [f"vdc_{q}" for q in PORTS]
    missing = [k for k in want if k not in op]
    if missing:
        raise MeasurementError(f"{folder}: the block runs printed no {', '.join(missing[:4])}")
    f = grid()
    y = np.empty((len(f), len(PORTS), len(PORTS)), dtype=complex)
    for j, q in enumerate(PORTS):
        _, vec = ngspice.read_raw(folder / f"y_{q}.raw")
        fq = np.real(ngspice.vector(vec, "frequency"))
        if len(fq) != len(f) or not np.allclose(fq, f, rtol=1e-9):
            raise MeasurementError(f"{folder}/y_{q}.raw: not the model's grid")
        for i, r in enumerate(PORTS):
            # current into the block at port r, for 1 V at port q
            y[:, i, j] = -ngspice.vector(vec, f"i(vp_{r})")
    noise = {}
    for a, b in noise_outputs():
        _, vec = ngspice.read_raw(folder / noise_file(a, b))
        devs = _noise_by_device(vec)
        devs["total"] = float(np.real(ngspice.vector(vec, "onoise_spectrum")[0])) ** 2
        noise[(a, b) if b else a] = devs
    dc = {}
    steps = np.round(np.arange(-DC_SWEEP_V, DC_SWEEP_V + DC_STEP_V / 2, DC_STEP_V), 9)
    for name in p.nonlinear:
        _, vec = ngspice.read_raw(folder / f"dc_{name}.raw")
        inner = np.real(ngspice.vector(vec, "v(v-sweep)"))
        i_d = np.real(ngspice.vector(vec, f"id_{name}"))
        if len(i_d) != len(steps) ** 2 or not np.allclose(inner, np.tile(steps, len(steps)), atol=1e-9):
            raise MeasurementError(f"{folder}/dc_{name}.raw: not the {len(steps)} x {len(steps)} sweep")
        dc[name] = (inner, np.repeat(steps, len(steps)), i_d)
    return BlockRuns(f, y, op, noise, fc, dc, p)
