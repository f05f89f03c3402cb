"""The stage's small-signal network in the benches' fixture, solved at one frequency: gain, UGB and noise.

Eq. 6.1 of the thesis takes the stage as one pole at the output. On this kit a long-L mirror load puts the
mirror's pole (gm3 over the node nd's capacitance) near the UGB, and its pole-zero pair takes a quarter off the
UGB of eq. 6.1 (hand-sized ota5t, tt 27 C: eq. 6.1 read 58.5 MHz, the schematic 47.2 MHz). So the predictions
solve the network that the fixture leaves: vinp driven, vinn at AC ground, vout loaded with CL (the 1 TH
feedback is open at AC), nodes nd, vout, tail and nb (the tail mirror's gate), every device by its gm, gmb,
gds, its gate capacitances from the tables and its drain and source junctions from the model card.

Arrays: every element is an array over candidates (the points of the constant-power line); the 4 x 4 nodal
matrices are solved as one batch. Currents leave a node as positive; a drain current flows drain to source.

Noise: each MOS drain current noise S_id = (8/3) k T g gm + nf K / f^alpha (the tables' fit at its gm/ID), the
bias resistor's 4 k T / R into nb; input-referred IRN = sqrt(sum |Z_k|^2 S_k) / |A(f)|.
"""
import math

import numpy as np

from tensyn.thesis import K_B

ND, OUT, TAIL, NB = range(4)


def _y(e, f):
    """Nodal admittance matrices (N, 4, 4) at f."""
    w = 2j * math.pi * f
    n = np.size(e["gm1"])
    y = np.zeros((n, 4, 4), complex)

    def g(a, b, val):                 # an admittance between a and b (b = None: to AC ground)
        y[:, a, a] += val
        if b is not None:
            y[:, b, b] += val
            y[:, a, b] -= val
            y[:, b, a] -= val

    def vccs(out_a, out_b, ctrl_p, ctrl_n, gm):
        """Current gm (v[ctrl_p] - v[ctrl_n]) leaving out_a and entering out_b (None: ground)."""
        for node, sign in ((out_a, 1), (out_b, -1)):
            if node is None:
                continue
            if ctrl_p is not None:
                y[:, node, ctrl_p] += sign * gm
            if ctrl_n is not None:
                y[:, node, ctrl_n] -= sign * gm

    # M1: d nd, g vinp (input, on the right-hand side), s tail, b ground
    vccs(ND, TAIL, None, TAIL, e["gm1"] + e["gmb1"])        # gm1 (0 - vt) - gmb1 vt
    g(ND, TAIL, e["gds1"])
    # M2: d vout, g vinn (AC ground), s tail
    vccs(OUT, TAIL, None, TAIL, e["gm2"] + e["gmb2"])
    g(OUT, TAIL, e["gds2"])
    # M3, diode from vdd: leaves nd as (gm3 + gds3) v_nd
    g(ND, None, e["gm3"] + e["gds3"])
    # M4: current into vout gm4 (0 - v_nd) + gds4 (0 - v_out), i.e. leaving vout gm4 v_nd + gds4 v_out
    vccs(OUT, None, ND, None, e["gm4"])
    g(OUT, None, e["gds4"])
    # M5: leaves tail gm5 v_nb + gds5 v_tail
    vccs(TAIL, None, NB, None, e["gm5"])
    g(TAIL, None, e["gds5"])
    # bias node: the diode M6 (its fingers' gm and gds; g_nb)
    g(NB, None, e["g_nb"])
    # capacitances
    g(ND, None, w * e["c_nd"])
    g(ND, None, w * e["cgd1"])           # to vinp: its input part is on the right-hand side
    g(ND, OUT, w * e["cgd4"])
    g(OUT, None, w * e["c_out"])
    g(TAIL, None, w * e["c_tail"])
    g(TAIL, None, w * e["cgs1"])         # to vinp, as cgd1
    g(TAIL, NB, w * e["cgd5"])
    g(NB, None, w * e["c_nb"])
    return y


def _input_rhs(e, f):
    """Currents injected by vinp = 1 V: M1's gm1 vin leaves nd and enters tail; cgd1 and cgs1 feed nd and tail."""
    w = 2j * math.pi * f
    n = np.size(e["gm1"])
    j = np.zeros((n, 4), complex)
    j[:, ND] += -e["gm1"] + w * e["cgd1"]
    j[:, TAIL] += e["gm1"] + w * e["cgs1"]
    return j


def gain(e, f):
    """Complex v(vout)/v(vinp) at f (arrays over candidates)."""
    v = np.linalg.solve(_y(e, f), _input_rhs(e, f)[..., None])[..., 0]
    return v[:, OUT]


def ugb_hz(e, f_guess, steps=30):
    """The frequency where |gain| falls to 1, by bisection on log f over f_guess / 20 to f_guess * 5, always
    `steps` halvings (30 leave the bracket's ratio within 5e-9 of 1), so a point's answer does not depend on
    the other points of the batch. Points where the bracket does not hold the crossing are NaN."""
    f_guess = np.asarray(f_guess, float)
    lo, hi = f_guess / 20, f_guess * 5
    ok = (np.abs(gain(e, lo)) > 1) & (np.abs(gain(e, hi)) < 1)
    for _ in range(steps):
        mid = np.sqrt(lo * hi)
        above = np.abs(gain(e, mid)) > 1
        lo = np.where(above, mid, lo)
        hi = np.where(above, hi, mid)
    return np.where(ok, np.sqrt(lo * hi), np.nan)


def noise(e, f, t_k):
    """Input-referred noise density (V/rtHz) at f, and the output-referred share of each source (V^2/Hz)."""
    y = _y(e, f)
    a = gain(e, f)
    n = np.size(e["gm1"])
    # each source: (node the current leaves, node it enters, S in A^2/Hz); None is ground
    srcs = {"m1": (ND, TAIL), "m2": (OUT, TAIL), "m3": (ND, None), "m4": (None, OUT), "m5": (TAIL, None),
            "bias": (NB, None)}
    rhs = np.zeros((n, 4, len(srcs)), complex)
    for k, (a_node, b_node) in enumerate(srcs.values()):
        if a_node is not None:
            rhs[:, a_node, k] -= 1.0
        if b_node is not None:
            rhs[:, b_node, k] += 1.0
    z = np.linalg.solve(y, rhs)[:, OUT, :]          # (N, sources): v(vout) per unit noise current
    out = {}
    total = np.zeros(n)
    for k, name in enumerate(srcs):
        s = e[f"s_{name}"](f, t_k) if callable(e[f"s_{name}"]) else e[f"s_{name}"]
        part = np.abs(z[:, k]) ** 2 * s
        out[name] = part
        total = total + part
    return np.sqrt(total) / np.abs(a), out, np.abs(a)


def drain_noise(g, gm, nf, k, alpha, f, t_k):
    """Drain current noise density (A^2/Hz) of a device: (8/3) k T g gm + nf K / f^alpha."""
    return 8.0 / 3.0 * K_B * t_k * g * gm + nf * k / f ** alpha
