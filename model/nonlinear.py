"""Weakly nonlinear figures of the model: two-tone IIP3 and the compression of a wanted tone by
an out-of-band blocker, from the drain currents of M1, the cascode and the two followers, each a
polynomial in the voltages of the two terminals that the signal moves,

    i_k = I0 + sum c_mn u1^m u2^n,  m + n = 1..3    (model/amplifier.taylor_of; for M1, u1 is its
                                                     gate: c_10, c_20, c_30 are gm1, gm2, gm3)

with the rest of the amplifier linear (the model's nodal equations, which hold the first-order
terms). Each device's nonlinear current, drawn from its drain node into its source node, reaches
every device's terminals through the circuit (the loop: cascode, tank, follower, Rf + Cc), so
the second-order products at the tones' difference and sum frequencies mix again with the tones
(Volterra series to third order). Phasors: v(t) = Re(V exp(j w t)). With U_k(f) the phasors of
device k's two moving terminals, Q_k and T_k the symmetric bilinear and trilinear forms of its
second- and third-order terms (Q_k(u, u) = c20 u1^2 + c11 u1 u2 + c02 u2^2, and so on), and
H_kj(f) the phasors of device k's terminals per ampere of device j's current:

    second order   I2_j(fa + fb) = Q_j(Ua, Ub), I2_j(fa - fb) = Q_j(Ua, conj Ub),
                   I2_j(2 fa) = Q_j(Ua, Ua) / 2, I2_j(0) = Q_j(Ub, conj Ub) / 2;
                   U2_k(f) = sum_j H_kj(f) I2_j(f)
    IM3 at 2fa-fb  I3_k = 3/4 T_k(Ua, Ua, conj Ub) + Q_k(Ua, U2_k(fa - fb))
                          + Q_k(conj Ub, U2_k(2 fa))
    blocker at fb  I3_k(fw) = 3/2 T_k(Uw, Ub, conj Ub) + Q_k(Ub, U2_k(fw - fb))
                          + Q_k(conj Ub, U2_k(fw + fb)) + 2 Q_k(Uw, U2_k(0))

(the cross term of (u1 + u2)^2 is 2 Q(u1, u2); a product of two exponentials carries 1/4, and
the phasor doubles it). For one device with u = v alone these are the textbook terms: the
cubic's 3/4 g3 and 3/2 g3 (second reference, sections 2.2.1-2.2.2) and the second-order
interaction through the loop. The output is the sum over k of v_out per ampere of device k
times I3_k. H(-f) = conj H(f); DC is taken at the grid's lowest point, 5 MHz
(a follower's sink holds its DC current, so its terminals take the shift). Left out: the sinks'
and the switch's own distortion, the terminals that the model holds still (M2's gate on vcas,
the followers' drains on vdd_tank and vdd), and everything above third order.
"""
import numpy as np

from rfmeas import MeasurementError

from .amplifier import NODES, NONLINEAR, RS_OHM, driven


def q_form(c, a, b):
    """The symmetric bilinear form of a device's second-order terms."""
    return (c.get((2, 0), 0.0) * a[0] * b[0] + c.get((1, 1), 0.0) * (a[0] * b[1] + a[1] * b[0]) / 2
            + c.get((0, 2), 0.0) * a[1] * b[1])


def t_form(c, a, b, d):
    """The symmetric trilinear form of a device's third-order terms."""
    return (c.get((3, 0), 0.0) * a[0] * b[0] * d[0]
            + c.get((2, 1), 0.0) * (a[0] * b[0] * d[1] + a[0] * b[1] * d[0] + a[1] * b[0] * d[0]) / 3
            + c.get((1, 2), 0.0) * (a[0] * b[1] * d[1] + a[1] * b[0] * d[1] + a[1] * b[1] * d[0]) / 3
            + c.get((0, 3), 0.0) * a[1] * b[1] * d[1])


class Transfers:
    """The linear transfers over the model's grid, from the port (per volt of v_avail) and from
    each nonlinear device's current, to each device's moving terminals and to the output."""

    def __init__(self, amp, named_only=False):
        _, y = driven(amp, named_only)
        self.devices = [d for d in NONLINEAR if d in amp.taylor]
        self.c = amp.taylor
        n = len(NODES)
        rhs = np.zeros((len(amp.f), n, 1 + len(self.devices)), complex)
        rhs[:, NODES.index("rfin"), 0] = 2.0 / RS_OHM       # the port: EMF 2 V, v_avail 1 V
        for col, dev in enumerate(self.devices, start=1):
            d, s = NONLINEAR[dev]["d"], NONLINEAR[dev]["s"]
            rhs[:, NODES.index(d), col] -= 1.0               # 1 A drawn from the drain node
            if s != "vss":
                rhs[:, NODES.index(s), col] += 1.0           # into the source node
        v = np.linalg.solve(y, rhs)
        self.f = amp.f
        self.u = {dev: np.stack([v[:, NODES.index(x), :] for x in NONLINEAR[dev]["u"]], axis=-1)
                  for dev in self.devices}                   # (nf, 1 + ndev, 2)
        self.out = v[:, NODES.index("out"), :]

    def _k(self, f):
        k = int(np.argmin(np.abs(self.f - abs(f))))
        if abs(self.f[k] - abs(f)) > 1e-6 * max(abs(f), self.f[0]):
            raise MeasurementError(f"the model's grid has no point at {abs(f):.6e} Hz")
        return k

    def _at(self, x, f):
        if abs(f) < 1.0:
            f = self.f[0]                                    # DC: the grid's lowest point
        x = x[self._k(f)]
        return x if f > 0 else np.conj(x)

    def u1(self, dev, f):
        """Device dev's terminal phasors per volt of v_avail at f."""
        return self._at(self.u[dev][:, 0, :], f)

    def h(self, dev, src, f):
        """Device dev's terminal phasors per ampere of device src's current at f."""
        return self._at(self.u[dev][:, 1 + self.devices.index(src), :], f)

    def gain(self, f):
        return self._at(self.out[:, 0], f)

    def out_per(self, src, f):
        return self._at(self.out[:, 1 + self.devices.index(src)], f)

    def second(self, f, i2):
        """U2_k(f) for every device k from the second-order currents i2 = {j: I2_j(f)}."""
        return {k: sum(self.h(k, j, f) * i2[j] for j in self.devices) for k in self.devices}


def dbm_of(v_avail_peak):
    """Available power of a tone of peak v_avail (half its EMF) from the 50 ohm port, dBm."""
    return 10 * np.log10(v_avail_peak ** 2 / (2 * RS_OHM) / 1e-3)


def v_of(dbm):
    return np.sqrt(2 * RS_OHM * 1e-3 * 10 ** (dbm / 10))


def im3_per_tone(amp, fa, fb, tr):
    """Output IM3 phasor at 2 fa - fb per (volt of v_avail)^3 of two equal tones."""
    c = tr.c
    ua = {k: tr.u1(k, fa) for k in tr.devices}
    ub = {k: np.conj(tr.u1(k, fb)) for k in tr.devices}           # conj Ub
    u2_d = tr.second(fa - fb, {j: q_form(c[j], ua[j], ub[j]) for j in tr.devices})
    u2_2 = tr.second(2 * fa, {j: q_form(c[j], ua[j], ua[j]) / 2 for j in tr.devices})
    total = 0.0
    for k in tr.devices:
        i3 = (0.75 * t_form(c[k], ua[k], ua[k], ub[k]) + q_form(c[k], ua[k], u2_d[k])
              + q_form(c[k], ub[k], u2_2[k]))
        total += tr.out_per(k, 2 * fa - fb) * i3
    return total


def iip3_dbm(amp, spacing_hz=50e6, tr=None):
    """Two-tone IIP3 (available power per tone) at the centre, tones spacing_hz apart: the lower
    of the two third-order products."""
    tr = tr or Transfers(amp)
    f1, f2 = amp.fc - spacing_hz / 2, amp.fc + spacing_hz / 2
    worst = np.inf
    for fa, fb in ((f1, f2), (f2, f1)):
        im3 = abs(im3_per_tone(amp, fa, fb, tr))
        worst = min(worst, float(dbm_of(np.sqrt(abs(tr.gain(fa)) / im3))))
    return worst


def desense_factor(amp, f_w, f_b, tr=None):
    """k such that the wanted tone's gain is multiplied by (1 + k a_b^2) under a blocker of
    available peak a_b (volts of v_avail) at f_b."""
    tr = tr or Transfers(amp)
    c = tr.c
    uw = {k: tr.u1(k, f_w) for k in tr.devices}
    ub = {k: tr.u1(k, f_b) for k in tr.devices}
    ubc = {k: np.conj(ub[k]) for k in tr.devices}
    u2_d = tr.second(f_w - f_b, {j: q_form(c[j], uw[j], ubc[j]) for j in tr.devices})
    u2_s = tr.second(f_w + f_b, {j: q_form(c[j], uw[j], ub[j]) for j in tr.devices})
    u2_0 = tr.second(0.0, {j: q_form(c[j], ub[j], ubc[j]).real / 2 for j in tr.devices})
    total = 0.0
    for k in tr.devices:
        i3 = (1.5 * t_form(c[k], uw[k], ub[k], ubc[k]) + q_form(c[k], ub[k], u2_d[k])
              + q_form(c[k], ubc[k], u2_s[k]) + 2 * q_form(c[k], uw[k], np.real(u2_0[k])))
        total += tr.out_per(k, f_w) * i3
    return total / tr.gain(f_w)


def compression_db(amp, f_w, f_b, blocker_dbm, tr=None):
    """How much the wanted tone's gain falls (dB, positive) under the blocker."""
    k = desense_factor(amp, f_w, f_b, tr)
    return float(-20 * np.log10(abs(1 + k * v_of(blocker_dbm) ** 2)))


def blocker_1db_dbm(amp, f_w, f_b, tr=None):
    """The blocker's available power that takes 1 dB off the wanted tone (to third order), or
    inf if it expands the gain instead."""
    k = desense_factor(amp, f_w, f_b, tr)
    target = 10 ** (-1 / 20)
    # |1 + k x| = target with x = a_b^2 > 0: the least positive root
    a, b, c = abs(k) ** 2, 2 * k.real, 1 - target ** 2
    disc = b * b - 4 * a * c
    if disc < 0:
        return float("inf")
    roots = [x for x in ((-b - np.sqrt(disc)) / (2 * a), (-b + np.sqrt(disc)) / (2 * a)) if x > 0]
    return float(dbm_of(np.sqrt(min(roots)))) if roots else float("inf")
