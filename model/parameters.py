"""The model's parameters by their names in the design equations, read from its elements and
the block runs' operating point: what the model bench prints beside its figures."""
import numpy as np

from .elements import K_BOLTZMANN


def named(amp, runs=None):
    """{name: value} in the units their names carry, at the band centre of the amplifier."""
    e = {x.name: x for x in amp.elements}
    w = 2 * np.pi * amp.fc
    p = {
        "cin_pf": e["cin"].c * 1e12,                  # Cin, rfin-g1
        "c_rfin_ff": e["rfin_plate"].c * 1e15,        # Cin's bottom plate and rfin's wires
        "r_g1_kohm": 1e-3 / e["g1_shunt"].g,          # g1's return to vss at the centre: Rb into
                                                      # M1's replica, with its node's capacitance
        "rg1_ohm": 1.0 / e["rg1"].g,                  # plan: M1's gate resistance
        "cgs1_ff": e["cgs1"].c * 1e15,                # M1's gate to vss (Cgs + Cgb)
        "cgd1_ff": e["cgd1"].c * 1e15,                # M1's gate to its drain
        "gm1_ms": e["gm1"].gm * 1e3,                  # M1's transconductance at the centre
        "g_d1_ms": e["d1_shunt"].g * 1e3,             # gds1 and the cascode's input gm2 + gmbs2
        "gm2_ms": -e["gm2"].gm * 1e3,                 # the cascode's drive of the tank from d1
        "gds2_ms": e["cascode_out"].g * 1e3,          # the cascode's output conductance
        "rf_ohm": e["rf_cc"].r,                       # Rf, in series with
        "cc_pf": e["rf_cc"].c * 1e12,                 # Cc
        "gm_fb_ms": -e["gm_fb"].gm * 1e3,             # the feedback follower
        "g_sfb_ms": e["sfb_shunt"].g * 1e3,           # its source: gm + gmbs + gds + the sinks
        "csw_ff": e["csw"].c * 1e15,                  # the switched MIM
        "g_sd_vdd_ms": e["sd_vdd"].g * 1e3,           # Rsd, sd to the core's rail vdd_tank
        "g_sd_gate_ms": e["sd_gate"].g * 1e3,         # band 0: the switch's gate overlap through
                                                      # the control's pull-up, sd to vdd
        "c_tank_core_ff": e["tank_core"].c * 1e15,    # the core's junctions, overlaps, wires on tank
        "cmos_pf": e["cmos"].c * 1e12,                # lna_cmos: Cmos in series with
        "rcg_ohm": e["cmos"].r,                       # Rcg
        "l_nh": e["coil"].l * 1e9,                    # the coil
        "rs_coil_ohm": e["coil"].rs,
        "rp_coil_ohm": e["coil"].rp,
        "gm_o_ms": -e["gm_o"].gm * 1e3,               # the output follower
        "g_out_ms": e["out_shunt"].g * 1e3,           # its output conductance (with the sink)
        "cgs_o_ff": e["cgs_o"].c * 1e15,
    }
    sw = e["switch"]
    if amp.band == 0:
        p["ron_ohm"] = 1.0 / sw.g if sw.g > 0 else float("inf")    # the band switch, on
    else:
        p["coff_ff"] = sw.c * 1e15                                 # the band switch, off
    p["rdec_ohm"] = 1.0 / e["rdec"].g                             # Rdec, vdd to vdd_tank
    dec = e["dec"]
    if hasattr(dec, "r"):
        p["r_dec_ohm"], p["cdec_pf"] = dec.r, dec.c * 1e12         # the core's decoupling
    c = amp.taylor.get("m1", {})                      # M1's DC sweep: i = gm1 v + gm2 v^2 + gm3 v^3
    if c:                                              # in its gate voltage, drain held
        p["m1_gm1_ms"] = c[(1, 0)] * 1e3
        p["m1_gm2_ma_v2"] = c[(2, 0)] * 1e3
        p["m1_gm3_ma_v3"] = c[(3, 0)] * 1e3
    if runs is not None:
        kt = 4 * K_BOLTZMANN * amp.temp_k
        for name, (dev, port) in runs.probes.noisy.items():
            if name not in ("m1", "m2", "mfb", "mo"):
                continue
            psd = sum(v for k, v in runs.noise[port].items() if k.startswith(dev.path + "."))
            p[f"gamma_{name}"] = psd / (kt * runs.op[f"op_{name}_gm"])   # S_id = 4kT gamma gm
    return p
