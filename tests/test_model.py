"""The Python model (model/) on cases with known answers: a parallel RLC's peak and Q, the
shunt-feedback input Zin = Rf'/(1 + A) against a direct nodal solve, the model's two-port against
scikit-rf both ways, a cubic's IIP3, a resistor's noise figure, the cascade formulas, the netlist
finder on both forms of the core, and block runs that are missing or garbled, which must raise.
No ngspice: the block runs are written here as the files ngspice writes."""
import re

import numpy as np
import pytest
import skrf

from conftest import ROOT
from rfmeas import MeasurementError, sparams
from model import amplifier as am
from model import blocks, cascade, equations, netlist, nonlinear
from model.elements import (K_BOLTZMANN, T0, Coil, Gm, Noise, Parallel, Series, SeriesRL, stamp,
                            thermal)

F = blocks.grid()


def quiet(names=am.NODES):
    """A small conductance from every model node to vss, so that a test's nodal matrix is
    regular whichever nodes it leaves unused."""
    return [Parallel(f"leak_{n}", n, "vss", 1e-9, 0.0) for n in names]


def synthetic(elements, fc=1.85e9, taylor=None, noise=()):
    return am.Amplifier(F, fc, 0, 16.85, list(elements) + quiet(),
                        np.zeros((len(F), len(am.NODES), len(am.NODES)), complex), list(noise),
                        {}, taylor or {}, {})


def impedance_at(elements, node, f):
    """Z seen at one node of a network of elements (1 A injected), by a direct nodal solve."""
    index = {n: i for i, n in enumerate(am.NODES)}
    w = 2 * np.pi * np.atleast_1d(f)
    y = np.zeros((len(w), len(am.NODES), len(am.NODES)), complex)
    for e in list(elements) + quiet():
        stamp(y, index, e, w)
    i = np.zeros(len(am.NODES), complex)
    i[index[node]] = 1.0
    return am.solve(y, i)[:, index[node]]


def test_parallel_rlc_peak_and_q():
    r, l, c = 800.0, 4.3e-9, 1.6e-12
    f0, q = equations.parallel_rlc(r, l, c)
    assert f0 == pytest.approx(1 / (2 * np.pi * np.sqrt(l * c)))
    assert q == pytest.approx(r * np.sqrt(c / l))
    els = [Parallel("r", "tank", "vss", 1 / r, c), SeriesRL("l", "tank", "vss", 0.0, l)]
    f = np.arange(1.5e9, 2.5e9, 0.1e6)
    z = np.abs(impedance_at(els, "tank", f))
    assert am.peak_frequency(f, z) == pytest.approx(f0, rel=1e-5)
    assert z.max() == pytest.approx(r, rel=1e-4)
    band = f[z >= z.max() / np.sqrt(2)]
    assert f0 / (band[-1] - band[0]) == pytest.approx(q, rel=2e-3)


def test_coil_fit_recovers_its_elements():
    coil = Coil("coil", "vdd", "tank", 4.3e-9, 3.56, 929.4)
    l, rs, rp, worst = am.fit_coil(F, coil.y(2 * np.pi * F))
    assert (l, rs, rp) == pytest.approx((4.3e-9, 3.56, 929.4), rel=1e-6)
    assert worst < 1e-8


def shunt_feedback(gm, rl, rf, gm_fb):
    """A stage of gain -gm RL (g1m to tank) whose output a follower (output resistance 1/gm_fb)
    feeds back to its input through Rf: the architecture's input, without its capacitors."""
    return [Gm("gm1", "tank", "g1m", gm), Parallel("rl", "tank", "vss", 1 / rl, 0.0),
            Gm("gm_fb", "sfb", "tank", -gm_fb), Parallel("rout", "sfb", "vss", gm_fb, 0.0),
            Parallel("rf", "sfb", "g1m", 1 / rf, 0.0)]


@pytest.mark.parametrize("gm, rl, rf, gm_fb", [(0.045, 200.0, 255.0, 0.02), (0.03, 150.0, 400.0, 0.05)])
def test_shunt_feedback_zin_against_nodal_solve(gm, rl, rf, gm_fb):
    zin = impedance_at(shunt_feedback(gm, rl, rf, gm_fb), "g1m", 1.85e9)[0]
    rf_prime = rf + 1 / gm_fb
    assert zin.real == pytest.approx(equations.shunt_feedback_zin(rf_prime, gm * rl), rel=1e-6)
    assert abs(zin.imag) < 1e-6 * abs(zin)


def amplifier_like():
    """A small amplifier on the model's nodes: Cin, the shunt-feedback stage, a tank, a follower
    to out, with reverse coupling, so that the two-port is not unilateral."""
    return synthetic([Parallel("cin", "rfin", "g1", 0.0, 7.5e-12), Parallel("rg1", "g1", "g1m", 1 / 2.81, 0.0),
                      Parallel("cgs1", "g1m", "vss", 0.0, 190e-15),
                      Gm("gm1", "tank", "g1m", 0.045), Parallel("cgd", "g1m", "tank", 0.0, 2e-15),
                      Coil("coil", "tank", "vss", 4.3e-9, 3.56, 929.4),
                      Parallel("ctank", "tank", "vss", 1 / 560, 1.72e-12),
                      Gm("gm_fb", "sfb", "tank", -0.022), Parallel("sfb", "sfb", "vss", 0.025, 0.17e-12),
                      Series("rf_cc", "g1", "sfb", 259.0, 7.5e-12),
                      Gm("gm_o", "out", "tank", -0.029), Parallel("out", "out", "vss", 0.032, 0.14e-12),
                      Parallel("cgs_o", "tank", "out", 0.0, 78e-15)])


def test_two_port_against_scikit_rf_both_ways():
    amp = amplifier_like()
    y2 = am.two_port(amp)
    s_from_y = skrf.network.y2s(y2, 50.0)
    np.testing.assert_allclose(sparams.s_from_y(y2), s_from_y, atol=1e-10)
    z2 = np.linalg.inv(y2)
    np.testing.assert_allclose(sparams.s_from_z(z2), skrf.network.z2s(z2, 50.0), atol=1e-10)
    np.testing.assert_allclose(s_from_y, skrf.network.z2s(z2, 50.0), atol=1e-10)
    ntwk = am.network(amp)
    np.testing.assert_allclose(ntwk.s, s_from_y, atol=1e-12)
    np.testing.assert_allclose(ntwk.y, y2, rtol=1e-9, atol=1e-12)
    assert np.all(np.abs(ntwk.s[:, 0, 1]) > 0)
    k = ntwk.stability
    np.testing.assert_allclose(k, sparams.rollett_k(ntwk.s), rtol=1e-9)


def test_gain_and_s11_from_the_two_port_match_the_nodal_solve():
    amp = amplifier_like()
    v, _ = am.driven(amp)
    gain_nodal = v[:, am.NODES.index("out")]
    gamma_nodal = v[:, am.NODES.index("rfin")] - 1.0
    gain, gamma = am.terminated(am.network(amp), 50.0, am.load_impedance(amp.f))
    np.testing.assert_allclose(gain, gain_nodal, rtol=1e-6)
    np.testing.assert_allclose(gamma, gamma_nodal, rtol=1e-6, atol=1e-9)
    figs = am.ac_figures(amp)
    k = int(np.argmin(np.abs(amp.f - amp.fc)))
    assert figs["gain_db"] == pytest.approx(20 * np.log10(abs(gain[k])))


def test_noise_figure_of_a_shunt_resistor_at_the_input():
    """A resistor R across the port, the output taken there (a unity buffer to out): the source
    and R see the same transfer, so F = 1 + Rs T / (R T0)."""
    r, t_c = 200.0, 105.0
    t = t_c + 273.15
    els = [Parallel("r", "rfin", "vss", 1 / r, 0.0), Gm("buf", "out", "rfin", -1.0),
           Parallel("bufout", "out", "vss", 1.0, 0.0)]
    amp = synthetic(els, noise=[Noise.between("r", "rfin", "vss", thermal(t, 1 / r))])
    amp.temp_c = t_c
    nf, shares = am.noise_figure(amp)
    assert 10 ** (nf / 10) == pytest.approx(1 + 50.0 * t / (r * T0), rel=1e-9)
    assert shares["r"] == pytest.approx(50.0 * t / (r * T0), rel=1e-9)


def test_thermal_noise_is_four_k_t_g():
    assert thermal(300.0, 1e-3) == pytest.approx(4 * K_BOLTZMANN * 300.0 * 1e-3)


def cubic_amplifier(gm, g2, g3):
    """M1 alone as a transconductor from the port's node into a resistor, buffered to out: no
    path back to its gate, so its gate sees the port and its IIP3 is the cubic's own."""
    els = [Parallel("link", "rfin", "g1", 1e3, 0.0), Parallel("rg1", "g1", "g1m", 1e3, 0.0),
           Gm("gm1", "d1", "g1m", gm), Parallel("rd", "d1", "vss", 1 / 100.0, 0.0),
           Gm("buf", "out", "d1", -1.0), Parallel("bufout", "out", "vss", 1.0, 0.0)]
    return synthetic(els, taylor={"m1": {(1, 0): gm, (2, 0): g2, (3, 0): g3}})


@pytest.mark.parametrize("g2", [0.0, 0.08])
def test_iip3_of_a_cubic(g2):
    gm, g3 = 0.05, -0.11
    amp = cubic_amplifier(gm, g2, g3)
    # the gate sees the port open: v_g1m = EMF = 2 v_avail; intercept 4/3 |gm/g3| at the gate
    a_gate = np.sqrt(4 / 3 * abs(gm / g3))
    expect = 10 * np.log10((a_gate / 2) ** 2 / (2 * 50.0) / 1e-3)
    assert nonlinear.iip3_dbm(amp) == pytest.approx(expect, abs=1e-6)


def test_blocker_compression_of_a_cubic():
    gm, g3 = 0.05, -0.11
    amp = cubic_amplifier(gm, 0.0, g3)
    # gain falls by 1 + (3/2)(g3/gm) A_b^2, A_b the blocker at the gate (twice its v_avail)
    a_b = 2 * nonlinear.v_of(-10.0)
    expect = -20 * np.log10(abs(1 + 1.5 * g3 / gm * a_b ** 2))
    assert nonlinear.compression_db(amp, 1.85e9, 2.15e9, -10.0) == pytest.approx(expect, rel=1e-6)
    p1 = nonlinear.blocker_1db_dbm(amp, 1.85e9, 2.15e9)
    assert nonlinear.compression_db(amp, 1.85e9, 2.15e9, p1) == pytest.approx(1.0, abs=1e-6)


def test_friis_and_cascaded_intercept():
    assert cascade.friis(2.0, 10.0, 11.0) == pytest.approx(3.0)
    # a second stage ten times stronger than the first's gain makes: the intercept halves
    assert cascade.cascaded_iip3_w(1e-3, 10.0, 1e-2) == pytest.approx(0.5e-3)
    c = cascade.chain(3.0, 0.0, {"g_avail": 100.0, "g_transducer": 100.0}, 13.0, 20.0)
    assert c["nf_db"] == pytest.approx(10 * np.log10(10 ** 0.3 + (10 ** 1.3 - 1) / 100))
    assert c["iip3_dbm"] == pytest.approx(10 * np.log10(1 / (1 + 100 / 100)) + 0.0)


FLAT_CORE = """* a flat core as an extraction writes it: devices and nets renumbered
.subckt lna_core rfin g1 g1m tank vcas i_g1 i_fb en_b0 en_b1 en_t0 en_t1 sw vdd vdd_tank vss
X7 a_10_20# g1m vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.9 as=0.5 ps=2.9 w=2.5 l=0.15 m=60
X3 a_10_20# vcas tank vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=84
X12 vdd_tank tank n_5# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=32
X40 n_5# i_fb a_77_1# vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 m=40
X41 vss en_b0 a_77_1# vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=40
X2 a_30_30# sw vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=64
X9 n_5# a_1_1# vss sky130_fd_pr__res_high_po_5p73 l=3.25
X8 g1 a_1_1# sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X17 vdd_tank tank vss sky130_fd_pr__res_high_po_5p73 l=5.5
X18 vdd vdd_tank sky130_fd_pr__res_generic_po w=12 l=1
X50 tank a_30_30# sky130_fd_pr__cap_mim_m3_1 l=22.15 w=22.15
C1 g1m tank 1.4f
.ends
"""


def test_core_nets_found_by_their_devices_in_a_flat_core(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FLAT_CORE)
    c = netlist.core_nets(path)
    assert (c.d1, c.sfb, c.sd) == ("xcore.a_10_20#", "xcore.n_5#", "xcore.a_30_30#")
    assert (c.m1.path, c.m2.path, c.mfb.path, c.msw.path, c.rf.path, c.rq.path) == \
        ("xcore.x7", "xcore.x3", "xcore.x12", "xcore.x2", "xcore.x9", "xcore.x17")


def test_core_nets_found_in_the_schematic_core(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((ROOT / "design" / "lna_core.spice").read_text())
    c = netlist.core_nets(path)
    assert (c.d1, c.sfb, c.sd) == ("xcore.xin.d1", "xcore.xfb.sfb", "xcore.xtank.sd")
    # M1 is the device with its gate on g1m, whatever its size: its fingers as lna_input has them
    nf = re.search(r"^XM1 d1 g1m .* nf=(\d+)", (ROOT / "design" / "lna_input.spice").read_text(),
                   re.MULTILINE).group(1)
    assert c.m1.path == "xcore.xin.xm1" and c.m1.params["nf"] == nf
    mo, sink = netlist.output_follower(ROOT / "design" / "lna_output.spice")
    assert (mo.path, sink.path) == ("xout.xmo", "xout.xms")


def test_a_core_without_its_input_device_raises(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FLAT_CORE.replace("X7 a_10_20# g1m", "X7 a_10_20# g1x"))
    with pytest.raises(MeasurementError, match="M1"):
        netlist.core_nets(path)


# ---- block runs written as ngspice writes them, then missing or garbled ----

GRID = np.array([1.0e9, 1.85e9, 2.0e9])


def raw_text(names, rows, complex_values):
    """An ASCII raw file of one plot, as ngspice writes it."""
    flags = "complex" if complex_values else "real"
    head = ["Title: test", "Date: today", "Plotname: test", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{i}\t{n}\tx" for i, n in enumerate(names)]
    head.append("Values:")
    for p, row in enumerate(rows):
        vals = [f"{x.real:.12e},{x.imag:.12e}" if complex_values else f"{x:.12e}" for x in row]
        head.append(f" {p}\t" + vals[0])
        head += [f"\t{v}" for v in vals[1:]]
    return "\n".join(head) + "\n"


class FakeProbes:
    """The probes' names and devices, as a netlist would give them."""
    def __init__(self):
        dev = netlist.Device("xcore.x1", "nfet", "sky130_fd_pr__nfet_01v8", ("a", "b", "c", "0"), {})
        self.mos = {n: dev for n in ("m1", "m2", "mfb", "msw", "mo", "mo_sink")}
        self.nonlinear = {n: (dev, ("b", "a"), "a") for n in ("m1", "m2", "mfb", "mo")}


def write_block_runs(folder):
    """A complete, well-formed set of block-run files on a three-point grid; returns its log."""
    n = len(blocks.PORTS)
    for q in blocks.PORTS:
        rows = [[f] + [complex(1e-3 * (i + 1), 1e-4) for i in range(n)] for f in GRID]
        names = ["frequency"] + [f"i(vp_{r})" for r in blocks.PORTS]
        (folder / f"y_{q}.raw").write_text(raw_text(names, [[complex(x) for x in r] for r in rows], True))
    for a, b in blocks.noise_outputs():
        names = ["frequency", "onoise_spectrum", "onoise.m.xcore.x1.msky130_fd_pr__nfet_01v8"]
        (folder / blocks.noise_file(a, b)).write_text(raw_text(names, [[1.85e9, 1e-11, 1e-11]], False))
    steps = np.round(np.arange(-blocks.DC_SWEEP_V, blocks.DC_SWEEP_V + blocks.DC_STEP_V / 2,
                               blocks.DC_STEP_V), 9)
    for name in ("m1", "m2", "mfb", "mo"):
        rows = [[u, 1e-3 + 0.05 * u] for _ in steps for u in steps]
        (folder / f"dc_{name}.raw").write_text(raw_text(["v(v-sweep)", f"id_{name}"], rows, False))
    figures = [f"op_{d}_{p} = 1e-3" for d in FakeProbes().mos for p in blocks.OP_PARAMS]
    figures += [f"vdc_{q} = 0.5" for q in blocks.PORTS] + ["op_i_supply = 0.015", "block_runs_done = 1"]
    return "\n".join(figures) + "\n"


@pytest.fixture
def block_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "grid", lambda: GRID)
    return tmp_path, write_block_runs(tmp_path)


def test_well_formed_block_runs_read(block_runs):
    folder, log = block_runs
    runs = blocks.read(folder, log, FakeProbes(), 1.85e9)
    assert runs.y.shape == (3, len(blocks.PORTS), len(blocks.PORTS))
    assert runs.y[1, 0, 0] == pytest.approx(-(1e-3 + 1e-4j))
    assert runs.noise["d1"]["total"] == pytest.approx(1e-22)


def test_a_missing_block_run_raises(block_runs):
    folder, log = block_runs
    (folder / "y_sfb.raw").unlink()
    with pytest.raises(MeasurementError, match="y_sfb.raw"):
        blocks.read(folder, log, FakeProbes(), 1.85e9)


def test_a_truncated_block_run_raises(block_runs):
    folder, log = block_runs
    path = folder / "noise_tank__sd.raw"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(MeasurementError):
        blocks.read(folder, log, FakeProbes(), 1.85e9)


def test_a_garbled_value_raises(block_runs):
    folder, log = block_runs
    path = folder / "dc_mfb.raw"
    path.write_text(path.read_text().replace("e-03", "e-0x", 1))
    with pytest.raises(MeasurementError):
        blocks.read(folder, log, FakeProbes(), 1.85e9)


def test_a_run_that_did_not_finish_raises(block_runs):
    folder, log = block_runs
    with pytest.raises(MeasurementError, match="did not finish"):
        blocks.read(folder, log.replace("block_runs_done = 1", ""), FakeProbes(), 1.85e9)


def test_a_missing_operating_point_raises(block_runs):
    folder, log = block_runs
    with pytest.raises(MeasurementError, match="op_m1_gm"):
        blocks.read(folder, log.replace("op_m1_gm = 1e-3", ""), FakeProbes(), 1.85e9)


def test_a_dc_sweep_cut_short_raises(block_runs):
    folder, log = block_runs
    path = folder / "dc_m1.raw"
    text = path.read_text().replace("No. Points: 169", "No. Points: 168")
    cut = text.rsplit("\n 168\t", 1)[0] + "\n"
    path.write_text(cut)
    with pytest.raises(MeasurementError, match="dc_m1.raw"):
        blocks.read(folder, log, FakeProbes(), 1.85e9)
