"""piano-tank as its design equations: the amplifier's nodal equations, written element by
element from the parameters that the block runs measure (model/blocks.py), the top level's
joints from the floorplan and the bench's package and load.

Nodes (all measured from the chip's vss):

    rfin  the RF pin; the 50 ohm port drives it (EMF 2 V, so the available voltage is 1 V)
    g1    the node of Cin, Rb and Cc
    g1m   M1's gate, behind Rg1
    d1    M1's drain, the cascode's source
    tank  the LC tank: cascode drain, coil, Csw, Cmos, Rq, both followers' gates
    sfb   the feedback follower's source: Rf + Cc back to g1, the sinks
    sd    the band switch's drain, under Csw
    vdd   the chip's supply pin: Rdec into the core's rail, the output follower's drain, the bias
          and the control, the bond wires
    vdd_tank  the core's rail behind Rdec, on its decoupling: the coil, Rq, Rsd, the feedback
          follower's drain
    out   the output follower's source, the pin
    mix   the mixer's input behind the 100 pF DC block

Elements, per block, each from its block's short-circuit admittance at the band centre fc
(Y[p, q]: current into port p for 1 V on port q):

  input network    Cin (rfin-g1), rfin's bottom plate, Rb into M1's replica and g1's plates
                   (g1's shunt), Rg1 (plan), M1's Cgs (g1m's shunt) and Cgd (g1m-d1)
  M1               gm1: the part of Y[d1, g1m] that Y[g1m, d1] lacks; gds1 with the cascode's
                   input gm2 + gmbs2 in d1's shunt; the cascode's gm2 + gmbs2 into tank
                   (Y[tank, d1] - Y[d1, tank]) and its gds2 (d1-tank)
  feedback         Rf + Cc in series (g1-sfb), Mfb's gm_fb (sfb from tank) and Cgs (sfb-tank),
                   its drain current from vdd_tank, sfb's shunt (gm_fb + gmbs + gds + the sinks)
  tank             the coil (L, Rs, Rp, fitted over the grid; vdd_tank-tank), Csw (tank-sd), the
                   switch in sd's shunt (band 0: Ron = 1/G; band 1: Coff), sd-vdd_tank (Rsd),
                   sd-vdd (in band 0 the switch's gate overlap through the control's pull-up), Rq
                   (tank-vdd_tank), lna_cmos (Rcg in series with Cmos), the core's own junctions and
                   wires (tank's shunt), the floorplan's two wire loads
  output follower  gm_o (out from tank), Cgs_o, the output conductance (out's shunt: gm_o +
                   gmbs_o + gds_o + the sink), into the mixer load (bench)
  rails            Rdec (vdd-vdd_tank), the core's decoupling as vdd_tank's shunt (series R and
                   C), the bond wires of vdd and vss in series between vdd and vss through the
                   ideal source (bench)

A pair of a block's ports is either a two-terminal element (G + jwC, or the series forms above)
taken from the side that no device drives, plus a transconductance where a device drives one
port from the other (declared below), or a coupling of the extraction (the symmetric part; the
rest is left over). What the named elements leave of each measured matrix over the grid (a
transcapacitance here, a bias path there, and each element's departure from its ideal frequency
form away from fc) is kept as the remainder, so that at the model's own parameters the
assembled blocks are the blocks that were measured; `named_only` drops it.
"""
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import least_squares

from rfmeas import MeasurementError

from . import blocks
from .elements import (T0, Coil, Gm, Noise, Parallel, Series, SeriesRL, stamp, thermal)

NODES = ("rfin", "g1", "g1m", "d1", "tank", "sfb", "sd", "vdd", "vdd_tank", "out", "mix")

# The plan's and the bench's values, not measured (named as such, architecture: Model)
RS_OHM = 50.0                 # the RF port
RG1_OHM = 2.63                # M1's gate resistance from the drawn geometry (top level's Rg1)
C_WIRE_TANK_COIL_F = 10e-15   # floorplan: the core's tank port to the coil, 100 um of metal4
C_WIRE_TANK_OUT_F = 8e-15     # floorplan: the tank bus to lna_output's gate (26 um, 3 fF) and to
                              # lna_cmos's (46 um, 5 fF), the top level's Cw_tank_out + Cw_tank_cmos
L_BOND_H = 1e-9               # the bench's bond wire, in each of vdd and vss
R_BOND_OHM = 0.1
C_DC_BLOCK_F = 100e-12        # the mixer load: an ideal DC block to 1 kohm || 200 fF on vss
R_MIX_OHM = 1e3
C_MIX_F = 200e-15
S11_HALF_SPAN_HZ = 50e6       # the s11 row: worst within 50 MHz of the centre

BLOCK_PORTS = {"core": blocks.CORE_PORTS, "output": blocks.OUT_PORTS,
               "cmos": blocks.CMOS_PORTS, "coil": blocks.COIL_PORTS}
# (driven port, driving port): a device's current into the first follows the second's voltage
DRIVEN = {("d1", "g1m"): "gm1",            # M1
          ("tank", "d1"): "gm2",           # the cascode: its current follows its source
          ("sfb", "tank"): "gm_fb",        # the feedback follower
          ("vdd_tank", "tank"): "gm_fb_drain",  # and its drain current, from vdd_tank
          ("vdd_tank", "sfb"): "g_fb_drain_s",
          ("out", "tank_o"): "gm_o",       # the output follower
          ("vdd_o", "tank_o"): "gm_o_drain",
          ("vdd_o", "out"): "g_o_drain_s",
          ("d1", "vdd"): "gm2_vcas",       # the cascode's current follows vcas, and vcas vdd
          ("tank", "vdd"): "gm2_vcas_tank",
          ("g1", "vdd"): "ig1_vdd",        # M1's replica current (i_g1) follows vdd
          ("sd", "vdd"): "sw_gate_vdd"}    # band 0: the switch's gate is the control's vdd
# two-terminal elements in series form (the others are G + jwC)
SERIES = {("g1", "sfb"): "rf_cc", ("vdd_tank", None): "dec", ("tank_m", None): "cmos"}
NAMES = {("rfin", "g1"): "cin", ("rfin", None): "rfin_plate", ("g1", None): "g1_shunt",
         ("g1", "g1m"): "g1_g1m", ("g1m", None): "cgs1", ("g1m", "d1"): "cgd1",
         ("d1", None): "d1_shunt", ("d1", "tank"): "cascode_out", ("g1", "sfb"): "rf_cc",
         ("tank", "sfb"): "cgs_fb", ("sfb", None): "sfb_shunt", ("tank", "sd"): "csw",
         ("sd", None): "switch", ("sd", "vdd_tank"): "sd_vdd", ("sd", "vdd"): "sd_gate",
         ("tank", "vdd_tank"): "rq", ("tank", "vdd"): "tank_vdd", ("tank", None): "tank_core",
         ("vdd", "vdd_tank"): "rdec", ("vdd_tank", None): "dec", ("vdd", None): "vdd_shunt",
         ("sfb", "vdd_tank"): "fb_drain", ("tank_o", "out"):
         "cgs_o", ("out", None): "out_shunt", ("tank_o", "vdd_o"): "cgd_o", ("tank_o", None):
         "tank_o_shunt", ("tank_m", None): "cmos", ("vdd_l", "tank_l"): "coil"}


def node(port):
    return blocks.MODEL_NODE.get(port, port)


def name_of(a, b):
    key = (a, b) if (a, b) in NAMES else (b, a)
    return NAMES.get(key, f"{a}_{b}" if b else f"{a}_shunt")


def _two_terminal(name, a, b, y, w, series):
    """An element from its admittance y at w: series R-C where asked and capacitive, else G + jwC."""
    if series:
        z = 1.0 / y
        if z.imag < 0:
            return Series(name, node(a), node(b) if b else "vss", float(z.real), float(-1.0 / (w * z.imag)))
    return Parallel(name, node(a), node(b) if b else "vss", float(y.real), float(y.imag / w))


def fit_coil(f, y):
    """L, Rs and Rp of the lumped coil from its branch admittance over the grid."""
    w = 2 * np.pi * f
    keep = (f >= 0.5e9) & (f <= 5e9)
    w, y = w[keep], y[keep]
    k = len(w) // 2
    l0 = abs(float((1.0 / y[k]).imag / w[k])) or 1e-9

    def resid(p):
        l, rs, rp = np.exp(p)
        model = 1.0 / (rs + 1j * w * l) + 1.0 / rp
        r = (model - y) / np.abs(y)
        return np.concatenate([r.real, r.imag])

    sol = least_squares(resid, np.log([l0, 1.0, 1e3]), xtol=1e-14, ftol=1e-14, gtol=1e-14)
    l, rs, rp = np.exp(sol.x)
    worst = float(np.max(np.abs(resid(sol.x))))
    return float(l), float(rs), float(rp), worst


@dataclass
class Amplifier:
    """The amplifier at one corner and band: its elements, what they leave over, its noise."""
    f: np.ndarray
    fc: float
    band: int
    temp_c: float
    elements: list
    remainder: np.ndarray          # (nf, nodes, nodes), S
    noise: list
    op: dict = field(default_factory=dict)
    taylor: dict = field(default_factory=dict)   # {device: {(m, n): c}}, see taylor_of
    fits: dict = field(default_factory=dict)

    @property
    def temp_k(self):
        return self.temp_c + 273.15

    def element(self, name):
        for e in self.elements:
            if e.name == name:
                return e
        raise KeyError(name)

    def with_element(self, name, **values):
        """A copy with one element's values changed (the rest, and the remainder, kept)."""
        els = [replace(e, **values) if e.name == name else e for e in self.elements]
        return replace(self, elements=els)

    def nodal(self, named_only=False):
        """The nodal admittance matrices (nf, nodes, nodes) of the amplifier, less the RF port and
        the mixer load."""
        index = {n: i for i, n in enumerate(NODES)}
        w = 2 * np.pi * self.f
        y = np.zeros((len(self.f), len(NODES), len(NODES)), dtype=complex)
        for e in self.elements:
            stamp(y, index, e, w)
        if not named_only:
            y += self.remainder
        return y


def top_level():
    """The joints of the top level and the package: the plan's and the bench's elements."""
    return [Parallel("rg1", "g1", "g1m", 1.0 / RG1_OHM, 0.0),
            Parallel("wire_tank_coil", "tank", "vss", 0.0, C_WIRE_TANK_COIL_F),
            Parallel("wire_tank_out", "tank", "vss", 0.0, C_WIRE_TANK_OUT_F),
            # the two bond wires in series through the ideal supply source, between vdd and vss
            SeriesRL("bond_wires", "vdd", "vss", 2 * R_BOND_OHM, 2 * L_BOND_H)]


def mixer_load():
    return [Parallel("dc_block", "out", "mix", 0.0, C_DC_BLOCK_F),
            Parallel("mixer", "mix", "vss", 1.0 / R_MIX_OHM, C_MIX_F)]


def from_block_runs(runs, band, temp_c):
    """The amplifier from its block runs at one corner and band."""
    f, fc = runs.f, runs.fc
    kc = int(np.argmin(np.abs(f - fc)))
    if abs(f[kc] - fc) > 1e-6 * fc:
        raise MeasurementError(f"the block runs' grid has no point at the centre {fc:.6e} Hz")
    wc = 2 * np.pi * fc
    w = 2 * np.pi * f
    pidx = {p: i for i, p in enumerate(blocks.PORTS)}
    yc = runs.y[kc]

    def pair(a, b):
        """A pair of ports as a two-terminal branch and the drives between them:
        (branch admittance, {(out, ctrl): drive}). Driven one way, the branch is what the
        undriven side sees; not driven, the branch is the pair's symmetric part (the rest is left
        over). No pair is driven both ways: the feedback follower's drain sits on vdd_tank, the
        cascode's vcas drive on vdd."""
        def y(p, q):
            return yc[pidx[p], pidx[q]]
        for out, ctrl in ((a, b), (b, a)):
            if (out, ctrl) in DRIVEN:
                br = -y(ctrl, out)
                return br, {(out, ctrl): y(out, ctrl) + br}
        return -(y(a, b) + y(b, a)) / 2, {}

    def branch(a, b):
        return pair(a, b)[0]

    elements, fits = [], {}
    for block, ports in BLOCK_PORTS.items():
        for n, a in enumerate(ports):
            for b in ports[n + 1:]:
                for (out, ctrl), gm in pair(a, b)[1].items():
                    elements.append(Gm(DRIVEN[(out, ctrl)], node(out), node(ctrl),
                                       float(gm.real), float(gm.imag / wc)))
                if block == "coil":
                    i, j = pidx[a], pidx[b]
                    l, rs, rp, worst = fit_coil(f, -(runs.y[:, i, j] + runs.y[:, j, i]) / 2)
                    elements.append(Coil("coil", node(a), node(b), l, rs, rp))
                    fits["coil_fit_worst"] = worst
                    continue
                series = (a, b) in SERIES or (b, a) in SERIES
                elements.append(_two_terminal(name_of(a, b), a, b, branch(a, b), wc, series))
        for a in ports:
            shunt = yc[pidx[a], pidx[a]] - sum(branch(a, b) for b in ports if b != a)
            elements.append(_two_terminal(name_of(a, None), a, None, shunt, wc, (a, None) in SERIES))
    elements += top_level()
    amp = Amplifier(f, fc, band, temp_c, elements, np.zeros((len(f), len(NODES), len(NODES)), complex),
                    [], dict(runs.op), taylor_of(runs), fits)
    # the remainder: the measured blocks, joined at the model's nodes, less the named elements
    merge = np.zeros((len(blocks.PORTS), len(NODES)))
    for p, i in pidx.items():
        merge[i, NODES.index(node(p))] = 1.0
    measured = np.einsum("pa,fpq,qb->fab", merge, runs.y, merge)
    named_blocks = replace(amp, elements=[e for e in elements if e.name not in
                                           {x.name for x in top_level()}])
    amp.remainder = measured - named_blocks.nodal(named_only=True)
    amp.noise = noise_sources(runs, amp)
    return amp


# The devices taken as nonlinear, by the model's nodes: the drain current is drawn from node d
# into node s, and is a function of the voltages u of the two terminals that the signal moves
# (model/blocks.Probes.nonlinear: M1's gate and drain, the cascode's source and drain, each follower's
# gate and source); the other two stay where they are (vss, vcas, vdd_tank, vdd).
NONLINEAR = {"m1": {"d": "d1", "s": "vss", "u": ("g1m", "d1")},
             "m2": {"d": "tank", "s": "d1", "u": ("d1", "tank")},
             "mfb": {"d": "vdd_tank", "s": "sfb", "u": ("tank", "sfb")},
             "mo": {"d": "vdd", "s": "out", "u": ("tank", "out")}}
TAYLOR_ORDER = 5


def taylor_of(runs):
    """{device: {(m, n): c}}: each nonlinear device's drain current around its operating point as
    a polynomial in the offsets u1, u2 of its two moving terminals, i = sum c_mn u1^m u2^n
    (m + n from 1 to 3 kept), a fit of total order 5 over its replica's 13 x 13 DC sweep."""
    out = {}
    for name, (u1, u2, i_d) in runs.dc.items():
        terms = [(m, n) for m in range(TAYLOR_ORDER + 1) for n in range(TAYLOR_ORDER + 1 - m)]
        a = np.stack([u1 ** m * u2 ** n for m, n in terms], axis=1)
        c, *_ = np.linalg.lstsq(a, i_d, rcond=None)
        out[name] = {t: float(x) for t, x in zip(terms, c) if 1 <= sum(t) <= 3}
    return out


def noise_sources(runs, amp):
    """The amplifier's noise sources at the centre: every noise source of every block run (each
    device's channel, each resistor) as the currents it drives into its block's ports, from
    each port's short-circuit noise and, for two ports of a block, the noise of the difference
    of their currents, which gives the source's correlation between them (a device between two
    ports drives equal and opposite currents into them: correlation -1). What of a port's share
    is not coherent with the source's largest port is kept as an independent current there.
    Then the top level's Rg1 and the bond wires, by Nyquist at the corner's temperature."""
    out = []
    for block, ports in blocks.BLOCKS.items():
        keys = sorted({k for p in ports for k in runs.noise[p] if k != "total"})
        for k in keys:
            s = {p: runs.noise[p].get(k, 0.0) for p in ports}
            top = max(s.values())
            if top <= 0:
                continue
            p0 = max(s, key=s.get)
            coherent = {node(p0): np.sqrt(s[p0])}
            for p in ports:
                if p == p0 or s[p] <= 1e-12 * top:
                    continue
                diff = runs.noise[(p0, p) if (p0, p) in runs.noise else (p, p0)].get(k, 0.0)
                c = float(np.clip((s[p0] + s[p] - diff) / (2 * np.sqrt(s[p0] * s[p])), -1, 1))
                coherent[node(p)] = coherent.get(node(p), 0.0) + c * np.sqrt(s[p])
                if 1 - c * c > 1e-9:
                    out.append(Noise(f"{block}:{k}@{p}", ((node(p), float(np.sqrt((1 - c * c) * s[p]))),)))
            out.append(Noise(f"{block}:{k}", tuple((n, float(a)) for n, a in coherent.items())))
    t = amp.temp_k
    w = 2 * np.pi * amp.fc
    out.append(Noise.between("rg1", "g1", "g1m", thermal(t, 1.0 / RG1_OHM)))
    bond = 1.0 / (2 * R_BOND_OHM + 1j * w * 2 * L_BOND_H)
    out.append(Noise.between("bond_wires", "vdd", "vss", thermal(t, bond.real)))
    return out


def noise_accounting(runs):
    """The largest share of a port's short-circuit noise that its sources don't add up to."""
    worst = 0.0
    for p in blocks.PORTS:
        total = runs.noise[p]["total"]
        parts = sum(v for k, v in runs.noise[p].items() if k != "total")
        worst = max(worst, abs(parts - total) / total)
    return worst


# ---------------------------------------------------------------------------- analyses

def solve(y, rows):
    """v = Y^-1 i for each frequency: y (nf, n, n), rows (nf, n) or (n,)."""
    return np.linalg.solve(y, np.broadcast_to(rows, y.shape[:2])[..., None])[..., 0]


def driven(amp, named_only=False):
    """Node voltages with the RF port (EMF 2 V, so v_avail = 1 V) and the mixer load on."""
    index = {n: i for i, n in enumerate(NODES)}
    y = amp.nodal(named_only)
    w = 2 * np.pi * amp.f
    for e in mixer_load():
        stamp(y, index, e, w)
    y[:, index["rfin"], index["rfin"]] += 1.0 / RS_OHM
    i = np.zeros(len(NODES), complex)
    i[index["rfin"]] = 2.0 / RS_OHM
    return solve(y, i), y


def peak_frequency(f, y):
    """The curve's maximum, refined by a parabola through it and its two neighbours (as the ac
    bench's post script finds the peak)."""
    kp = int(np.argmax(y))
    if kp in (0, len(f) - 1):
        raise MeasurementError(f"the model's gain peaks at the grid's edge ({f[kp]:.4e} Hz)")
    y0, y1, y2 = y[kp - 1:kp + 2]
    return f[kp] + 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2) * (f[kp + 1] - f[kp])


def ac_figures(amp, named_only=False):
    """gain_db at the centre (v_out over v_avail), s11_db (worst within 50 MHz), peak_error_pct,
    as the ac bench defines them, over the band's part of the grid (0.5-5 GHz)."""
    v, _ = driven(amp, named_only)
    f = amp.f
    gain = 20 * np.log10(np.abs(v[:, NODES.index("out")]))
    s11 = 20 * np.log10(np.abs(v[:, NODES.index("rfin")] - 1.0))
    kc = int(np.argmin(np.abs(f - amp.fc)))
    span = (f >= amp.fc - S11_HALF_SPAN_HZ - 1) & (f <= amp.fc + S11_HALF_SPAN_HZ + 1)
    band = (f >= 0.5e9 - 1) & (f <= 5e9 + 1)
    f_peak = peak_frequency(f[band], gain[band])
    return {"gain_db": float(gain[kc]), "s11_db": float(np.max(s11[span])),
            "s11_centre_db": float(s11[kc]),
            "peak_error_pct": float(abs(f_peak - amp.fc) / amp.fc * 100),
            "peak_offset_pct": float((f_peak - amp.fc) / amp.fc * 100)}


def two_port(amp, named_only=False):
    """The two-port from rfin to out (the mixer load not in it, as the sp bench judges the pins):
    its Y matrices (nf, 2, 2), Kron-reduced from the nodal equations."""
    y = amp.nodal(named_only)
    ports = [NODES.index("rfin"), NODES.index("out")]
    inner = [i for i in range(len(NODES)) if i not in ports and NODES[i] != "mix"]
    ypp = y[:, ports][:, :, ports]
    ypi = y[:, ports][:, :, inner]
    yip = y[:, inner][:, :, ports]
    yii = y[:, inner][:, :, inner]
    return ypp - ypi @ np.linalg.solve(yii, yip)


def network(amp, named_only=False):
    """The two-port as a scikit-rf Network (50 ohm)."""
    import skrf
    y2 = two_port(amp, named_only)
    return skrf.Network(frequency=skrf.Frequency.from_f(amp.f, unit="hz"),
                        s=skrf.network.y2s(y2, RS_OHM), z0=RS_OHM, name="piano-tank model")


def load_impedance(f):
    w = 2 * np.pi * f
    return 1.0 / (1j * w * C_DC_BLOCK_F) + 1.0 / (1.0 / R_MIX_OHM + 1j * w * C_MIX_F)


def terminated(ntwk, zs, zl):
    """Gain from v_avail (half the source's EMF) to the load, and the input reflection, of a
    two-port between a source of impedance zs and a load zl (from its Z parameters)."""
    z = ntwk.z
    z11, z12, z21, z22 = z[:, 0, 0], z[:, 0, 1], z[:, 1, 0], z[:, 1, 1]
    det = (z11 + zs) * (z22 + zl) - z12 * z21
    gain = 2 * z21 * zl / det
    zin = z11 - z12 * z21 / (z22 + zl)
    return gain, (zin - RS_OHM) / (zin + RS_OHM)


def k_min(amp, named_only=False, f_lo=0.1e9, f_hi=6e9):
    """Least Rollett K of the two-port over the grid (0.1-6 GHz of the sp bench's 0.1-10)."""
    ntwk = network(amp, named_only)
    keep = (amp.f >= f_lo) & (amp.f <= f_hi)
    k = ntwk.stability[keep]
    i = int(np.argmin(k))
    return float(k[i]), float(amp.f[keep][i])


def noise_figure(amp, named_only=False):
    """NF at the centre from the model's noise currents, the source at 290 K (IEEE), the mixer's
    own resistor left out as the noise bench leaves it out. Returns (nf_db, {source: F-1 share})."""
    index = {n: i for i, n in enumerate(NODES)}
    _, y = driven(amp, named_only)
    kc = int(np.argmin(np.abs(amp.f - amp.fc)))
    z = np.linalg.inv(y[kc])
    o = index["out"]

    def to_out(currents):
        return abs(sum(z[o, index[n]] * a for n, a in currents)) ** 2

    src = to_out((("rfin", 1.0),)) * thermal(T0, 1.0 / RS_OHM)
    shares = {n.name: to_out(n.currents) / src for n in amp.noise}
    return float(10 * np.log10(1 + sum(shares.values()))), shares
