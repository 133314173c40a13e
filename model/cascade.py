"""The amplifier in a receive chain with a mixer: noise by Friis and the third-order intercept by
the cascaded-intercept formula.

    F_tot = F1 + (F2 - 1) / G1                    (second reference, section 2.1.5, equation 2.15)
    1 / IIP3_tot = 1 / IIP3_1 + G1 / IIP3_2       (second reference, section 2.2.3, equation 2.23,
                                                   there written with output intercepts; divided
                                                   by the chain's whole gain it reads this way)

For noise, G1 is the amplifier's available power gain and F2 the mixer's noise factor for a
source of the amplifier's output impedance. For the intercept, G1 is the amplifier's transducer
gain into the mixer's input resistance (1 kohm) and IIP3_2 the mixer's intercept as power in
that same resistance, so that the formula is the cascade of the two stages' intercept voltages.
Both gains come from the model's two-port (model/amplifier.network) at the centre. The mixer is
not designed here: its figures are assumptions, stated where they are used.
"""
import numpy as np

from .amplifier import R_MIX_OHM, RS_OHM, driven, network, NODES


def friis(f1, g1, f2):
    """Noise factor of two stages (linear factors and gain)."""
    return f1 + (f2 - 1) / g1


def cascaded_iip3_w(iip3_1_w, g1, iip3_2_w):
    """Input intercept (W) of two stages from each one's input intercept and the first's gain."""
    return 1.0 / (1.0 / iip3_1_w + g1 / iip3_2_w)


def db(x):
    return 10 * np.log10(x)


def undb(x):
    return 10 ** (x / 10)


def lna_gains(amp):
    """At the centre: the available power gain from the 50 ohm port (G_A = |Z21 / (Z11 + Rs)|^2
    Rs / Re Zout), the transducer gain into the mixer's 1 kohm (power in it over the port's
    available power, EMF^2 / 4 Rs), and the output impedance with the port on the input."""
    k = int(np.argmin(np.abs(amp.f - amp.fc)))
    z = network(amp).z[k]
    zout = z[1, 1] - z[0, 1] * z[1, 0] / (z[0, 0] + RS_OHM)
    g_avail = abs(z[1, 0] / (z[0, 0] + RS_OHM)) ** 2 * RS_OHM / zout.real
    v, _ = driven(amp)                          # EMF 2 V: available power 4 / (4 Rs) = 1 / Rs
    v_mix = abs(v[k, NODES.index("mix")])
    g_transducer = (v_mix ** 2 / R_MIX_OHM) * RS_OHM
    return {"g_avail": float(g_avail), "g_transducer": float(g_transducer), "zout": complex(zout)}


def chain(nf_lna_db, iip3_lna_dbm, gains, nf_mixer_db, iip3_mixer_dbm):
    """NF and IIP3 of the amplifier followed by the mixer."""
    f = friis(undb(nf_lna_db), gains["g_avail"], undb(nf_mixer_db))
    p = cascaded_iip3_w(undb(iip3_lna_dbm) * 1e-3, gains["g_transducer"], undb(iip3_mixer_dbm) * 1e-3)
    return {"nf_db": float(db(f)), "iip3_dbm": float(db(p / 1e-3))}
