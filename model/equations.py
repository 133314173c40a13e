"""The design equations of the architecture (section Design equations) in closed form, and the
same figures read from the model's elements: the tank, the shunt-feedback input, the gain.

These are the hand equations that size the amplifier; the nodal model (model/amplifier.py) is
what the model's figures come from. Printing both shows how far the hand equations carry.
"""
import numpy as np


def parallel_rlc(r, l, c):
    """A parallel R, L, C: its resonance f0 = 1/(2 pi sqrt(LC)) and Q = R / (w0 L) = w0 R C."""
    w0 = 1.0 / np.sqrt(l * c)
    return w0 / (2 * np.pi), r / (w0 * l)


def shunt_feedback_zin(rf_prime, a):
    """Input impedance of a stage of voltage gain -a fed back through rf_prime to its input:
    Zin = Rf' / (1 + A) (first thesis, section 3.2, equation 3-1, with A = gm1 R_L in place of
    the loop's gain; the architecture writes A = T = gm1 ZL A_fb)."""
    return rf_prime / (1.0 + a)


def gamma_of_detuning(t, x):
    """|Gamma| of the matched input when the tank is detuned by x = Q_L (f/f0 - f0/f):
    x T / |2 (1 + T) + j x (2 + T)| (architecture: Design equations)."""
    return abs(x * t) / abs(2 * (1 + t) + 1j * x * (2 + t))


def hand_figures(amp):
    """The architecture's hand equations at the centre, from the model's own elements:
    the tank's ZL, f0 and loaded Q; the loop gain T = gm1 ZL A_fb; Rf' = Rf + 1/gm_fb;
    Zin = Rf' / (1 + T) in parallel with M1's input; Av = (v_g1 / v_avail) gm1 ZL A_out.
    Left out, as the hand equations leave them out: the supply's own impedance (vdd and vdd_tank
    are ground here), the couplings of the extraction, the loop's reach back through Cgd."""
    from .amplifier import C_DC_BLOCK_F, C_MIX_F, R_MIX_OHM, RG1_OHM, RS_OHM
    e = {x.name: x for x in amp.elements}
    w = 2 * np.pi * amp.fc

    def y(name, w=w):
        return e[name].y(w) if name in e else 0.0

    gm1 = e["gm1"].gm
    gm_fb = -e["gm_fb"].gm
    gm_o = -e["gm_o"].gm
    y_load = 1.0 / (1.0 / (1j * w * C_DC_BLOCK_F) + 1.0 / (1.0 / R_MIX_OHM + 1j * w * C_MIX_F))
    a_out = gm_o / (y("out_shunt") + y("cgs_o") + y_load)
    yf = y("rf_cc")
    a_fb = gm_fb / (y("sfb_shunt") + y("cgs_fb") + yf)
    l = e["coil"].l

    def y_tank(w):
            # the switched branch: Csw in series with the switch (Ron in band 0, Coff in band 1)
        ysw = 1.0 / (1.0 / e["csw"].y(w) + 1.0 / (e["switch"].y(w) + e["sd_vdd"].y(w) + e["sd_gate"].y(w)))
        return (e["coil"].y(w) + e["rq"].y(w) + e["cmos"].y(w) + e["tank_core"].y(w) + ysw
                + e["cgs_fb"].y(w) * (1 - a_fb) + e["cgs_o"].y(w) * (1 - a_out)
                + e["cgd_o"].y(w) + e["tank_o_shunt"].y(w) + e["wire_tank_coil"].y(w)
                + e["wire_tank_out"].y(w))

    zl = 1.0 / y_tank(w)
    c_tank = float(np.imag(y_tank(w) - e["coil"].y(w)) / w)
    f0 = 1.0 / (2 * np.pi * np.sqrt(l * c_tank))
    q_l = float(np.real(1.0 / np.real(y_tank(w)))) / (w * l)
    # M1 into the cascode: d1 and tank from Kirchhoff's current law, the cascode's gm2 (driving
    # tank from d1) against its output admittance y_b (gds2: at L = 0.15 um the tank's swing
    # reaches back to d1 through it) and d1's own admittance y_d1 (gds1 and the cascode's input)
    gm2 = e["gm2"].gm
    y_b = y("cascode_out")
    y_d1 = y("d1_shunt") + y("cgd1")
    # z_eff = -v_tank / (gm1 v_g1m): the inverting stage's load as gm1 sees it through the cascode
    z_eff = -1.0 / (y_b + (y_d1 + y_b) * (y_b + 1.0 / zl) / (gm2 - y_b))
    d1_per_vg = z_eff * (y_b + 1.0 / zl) / (gm2 - y_b)       # v_d1 / v_g1m, over gm1
    t = gm1 * z_eff * a_fb
    rf_prime = e["rf_cc"].r + 1.0 / gm_fb
    z_fb = (1.0 / yf + 1.0 / gm_fb) / (1 + t)
    miller = 1 - gm1 * d1_per_vg                                # Cgd1 sees g1m - d1
    y_m1 = y("cgs1") + y("cgd1") * miller
    y_in_m1 = 1.0 / (RG1_OHM + 1.0 / y_m1)
    zin = 1.0 / (1.0 / z_fb + y_in_m1 + y("g1_shunt"))
    zin_rfin = 1.0 / (1.0 / (zin + 1.0 / y("cin")) + y("rfin_plate"))
    v_g1 = 2 * zin_rfin / (zin_rfin + RS_OHM) * zin / (zin + 1.0 / y("cin"))
    v_g1m = v_g1 / (1 + RG1_OHM * y_m1)
    av = v_g1m * gm1 * z_eff * a_out
    return {"hand_zl_ohm": float(abs(zl)), "hand_gm_z_db": float(20 * np.log10(abs(gm1 * z_eff))), "hand_f0_error_pct": float((f0 / amp.fc - 1) * 100),
            "hand_ql": float(q_l), "hand_c_tank_pf": c_tank * 1e12, "hand_t": float(abs(t)),
            "hand_rf_prime_ohm": float(rf_prime), "hand_zin_re_ohm": float(np.real(zin_rfin)),
            "hand_zin_im_ohm": float(np.imag(zin_rfin)), "hand_a_fb": float(abs(a_fb)),
            "hand_a_out_db": float(20 * np.log10(abs(a_out))),
            "hand_gain_db": float(20 * np.log10(abs(av))),
            "hand_s11_db": float(20 * np.log10(abs((zin_rfin - RS_OHM) / (zin_rfin + RS_OHM))))}
