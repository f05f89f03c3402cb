"""Sizing of the five-transistor stage by the procedure of the thesis, section 6.2, on the gm/ID tables.

Every prediction is made at the benches' operating point: the fixture holds vout at the input common mode
vcm, so M2's VDS is vcm - VS, M4's VSD is VDD - vcm, and M1's VDS is VDD - VSG(load) - VS (architecture,
section 4). The equations are the ones of `tensyn/thesis.py`; the tables give gm, gds, gate capacitances,
the thermal factor and flicker (`tensyn/tables.py`), the model card the drain junctions (`tensyn/junction.py`).

The procedure at one tail current I (each pair device I/2) and one pair of lengths (Li, Ll):
  - load: nf_l fingers at the load's gm/ID (LOAD_GM_ID), even, at least 2;
  - the constant-power line of Fig. 6.1: Iref = I frozen, Wi = nf_i x 2 um with nf_i = 4, 8, 12 ... (the layout
    draws the pair as four units a device); every point is solved for its own operating point;
  - point A: the narrowest Wi whose Ad meets the gain (eq. 6.3, read on the stage's network, `tensyn/ac.py`, so
    that M1's gds and the mirror's gm3 count); then right for UGB (eq. 6.1 into the output node's CL + drain
    junctions + gate-drain capacitances, which grow with Wi, with the mirror's pole-zero pair of the network);
    then right for noise, where gmi
    must reach the positive root of eq. 6.9 on the thermal budget that flicker leaves (IRN^2 - F_in), both
    recomputed at each Wi;
  - every device in saturation at vcm (VDS >= VDsat + 50 mV);
  - the input offset sigma (tensyn/mismatch.py) at most the specification's offset_mv, where it gives one.
Lengths: Li takes the grid from the shortest; at each Li, Ll takes the grid lengths >= Li from the shortest;
the first pair that meets everything is the design (the thesis takes the least permissible lengths), so a
refusal at one L is tried at every longer grid L before the specification is refused (second review, S2).
"""
import functools
import math
from pathlib import Path

import numpy as np

from tensyn import ac, bias, junction, mismatch, tables, thesis
from tensyn.design import L_GRID_UM

FINGER_W_UM = 2.0
SAT_MARGIN_V = 0.05          # VDS >= VDsat + 50 mV (architecture, section 4, step 6)
PAIR_STEP = 4                # pair fingers in fours: A B B A over B A A B
NF_PAIR_MAX = 1200
LOAD_GM_ID = 8.0             # 1/V: the load in strong inversion keeps gml/gmi and the load's noise share small
LOAD_GM_IDS = (LOAD_GM_ID, 6.0, 12.0, 4.0, 16.0)     # the order tried where the first refuses
TAIL_GM_ID = 10.0            # 1/V: the tail of a stage without its bias (the grid's), at TAIL_L_UM
TAIL_L_UM = 2.0              # tail, bias diode and spare sinks
SPARE_VDS_V = 0.9            # the spare outputs' compliance in the benches
SOLVED_MAX = 400             # solutions kept by an Env: one current's every (Li, Ll, load)
AREA_WALK_STEPS = 12         # least_current: 15% steps down from the power limit where only the area refuses
ORDER = {"tables": 0, "power": 0, "gain": 1, "ugb": 2, "flicker floor": 3, "noise": 4, "saturation": 5, "offset": 6,
         "area": 7, "bound": 8}
WIRED = ("vout", "nd", "tail", "nb")   # stage nets whose drawn wiring the network counts


class Refused(Exception):
    """A specification that the procedure cannot meet; `binding` names the constraint, the text its numbers.
    `best`: the best figure of the binding constraint where the steps before it hold, with the design that
    reaches it ({"figure", "value", "unit", "goal", "sense": "max" or "min", "design"}), or None."""

    def __init__(self, binding, text, best=None):
        super().__init__(f"{binding}: {text}")
        self.binding, self.text, self.best = binding, text, best


class Env:
    """One table set with the conditions of the benches: supply, common mode, load, noise frequency."""

    def __init__(self, ts, s):
        self.ts, self.corner, self.temp_c = ts, ts.corner, ts.temp_c
        self.t_k = ts.temp_c + 273.15
        self.vdd, self.vcm = s["vdd_v"], s["vcm_v"]
        self.cl = s["cl_pf"] * 1e-12
        self.f_noise = s["noise_freq_mhz"] * 1e6
        self.spare_nom = s["spare_nominal_ua"] * 1e-6 if s["bias"] else None
        self.reference = None          # the sized reference (tensyn/bias.py) where the stage has one
        self.sheet = "typ"             # the resistor's corner
        self.n = ts.device("nfet_01v8")
        self.p = ts.device("pfet_01v8")
        self._cards = {}
        self.solved = {}             # (Li, Ll, load fingers, tail current, tail plan): solve's figures
        self.loads = {}              # (Ll, load fingers, tail current): the load's operating point

    def card(self, device, l_um):
        key = (device, float(l_um))
        if key not in self._cards:
            self._cards[key] = junction.card(device, self.corner, l_um)
        return self._cards[key]


# ---------------------------------------------------------------- guarded lookups

class _Mask:
    """Points that left the tables, with the first reason."""

    def __init__(self, n):
        self.bad = np.zeros(n, bool)
        self.why = None

    def flag(self, sel, why):
        sel = np.broadcast_to(np.asarray(sel, bool), self.bad.shape)
        if sel.any() and self.why is None:
            self.why = why
        self.bad |= sel


def _clip(mask, x, lo, hi, what):
    x = np.asarray(x, float)
    out = (x < lo) | (x > hi)
    mask.flag(out, f"{what} outside the swept {lo:g} to {hi:g} V")
    return np.clip(x, lo, hi)


def _vgs_for_id(dev, mask, l_um, id_a, vds, vsb, what):
    """dev.vgs_for_id with every argument held inside the tables; points held are flagged in mask."""
    vds = _clip(mask, vds, dev.vds_v[0], dev.vds_v[-1], f"{what} VDS")
    vsb = _clip(mask, vsb, dev.vsb_v[0], dev.vsb_v[-1], f"{what} VSB")
    id_a = np.broadcast_to(np.asarray(id_a, float), np.broadcast(vds, vsb).shape)
    top = dev.at(l_um, dev.vgs_v[-1], vds, vsb)["id_a"]
    low = dev.at(l_um, dev.vgs_v[0], vds, vsb)["id_a"]
    over = id_a > top
    mask.flag(over, f"{what}: {float(np.max(id_a)):.3g} A a finger needs more than VGS = {dev.vgs_v[-1]:g} V gives")
    mask.flag(id_a < low, f"{what}: current a finger below the swept range")
    return dev.vgs_for_id(l_um, np.clip(id_a, low, top), vds, vsb)


def _at(dev, mask, l_um, vgs, vds, vsb, what):
    vgs = _clip(mask, vgs, dev.vgs_v[0], dev.vgs_v[-1], f"{what} VGS")
    vds = _clip(mask, vds, dev.vds_v[0], dev.vds_v[-1], f"{what} VDS")
    vsb = _clip(mask, vsb, dev.vsb_v[0], dev.vsb_v[-1], f"{what} VSB")
    return dev.at(l_um, vgs, vds, vsb)


def noise_fit(dev, mask, l_um, gm_id, id_a, vds, vsb, what):
    """tables.noise_fit over arrays of points, each at its own VDS and VSB, with a gm/ID or a current outside the
    noise sub-grid flagged in mask (and held at the sub-grid's nearest value, so the points that stay read the
    lookup itself)."""
    fit, inside = dev.noise_fit(l_um, gm_id, id_a, vds, vsb, inside=True)
    out = ~np.asarray(inside)
    if out.any():
        x, i, d, b = (np.broadcast_to(np.asarray(v, float), out.shape)[out][0] for v in (gm_id, id_a, vds, vsb))
        mask.flag(out, f"{what}: gm/ID {x:.4g} /V at {i:.3g} A a finger (|VDS| {d:.3g} V, |VSB| {b:.3g} V) "
                       "outside the noise sub-grid")
    return fit


def junction_cap(env, device, l_um, nf, v_rev):
    """Drain junction capacitance (F) of nf-finger devices (arrays of nf) at reverse bias v_rev (V)."""
    nf = np.asarray(nf)
    n_d = (nf + 1) // 2
    w = FINGER_W_UM
    area = n_d * w * junction.STRIP_UM * 1e-12
    perim = 2 * n_d * (w + junction.STRIP_UM) * 1e-6
    return junction.cap_f(env.card(device, l_um), area, perim, nf * w * 1e-6, float(v_rev), env.temp_c)


# ---------------------------------------------------------------- the stage's operating point and figures

def solve(env, l_i, nf_i, l_l, nf_l, i_tail, tail, noise=True, wire=None):
    """Operating point and figures of the stage at env for arrays of nf_i (and of i_tail), at the fixture's
    point (vout = vcm). `tail`: {"nf_t": tail fingers, "nf6": the diode M6's fingers (1 if absent), "spares":
    True where the two spare sinks hang on nb}; each finger of M6 carries the tail's current over nf_t (the
    reference's outputs into nb are current sources, left out of g_nb). Returns a dict of
    arrays and the mask of points that left the tables. noise=False leaves the noise figures out (NaN): where no
    row judges noise, its sub-grid is not asked. wire: {net: F} of drawn wiring on vout, nd, tail and nb."""
    wire = {net: float((wire or {}).get(net, 0.0)) for net in WIRED}
    nf_i = np.atleast_1d(np.asarray(nf_i, float))
    i_tail = np.broadcast_to(np.asarray(i_tail, float), nf_i.shape).copy()
    m = _Mask(nf_i.size)
    n, p = env.n, env.p
    vdd, vcm = env.vdd, env.vcm
    vsd4 = np.full(nf_i.shape, vdd - vcm)
    # load: the diode M3 carries M1's current i1, M4 carries i4 = i_tail - i1 at VSD = VDD - vcm; it does
    # not depend on the pair's width, so one tail current is solved once
    uniform = bool(np.all(i_tail == i_tail[0]))
    it = i_tail[:1] if uniform else i_tail
    key = (float(l_l), int(nf_l), float(it[0]), vdd, vcm) if uniform else None
    if key in env.loads:
        i1, i4, vsg, lm = env.loads[key]
    else:
        lm = _Mask(it.size)
        i1 = it / 2
        vsg = np.full(it.shape, 1.0)
        for _ in range(3):
            for _ in range(3):
                vsg = _vgs_for_id(p, lm, l_l, i1 / nf_l, vsg, 0.0, "load M3")
            i4 = nf_l * _at(p, lm, l_l, vsg, vdd - vcm, 0.0, "load M4")["id_a"]
            i1 = it - i4
        if key is not None:
            env.loads[key] = (i1, i4, vsg, lm)
    m.flag(np.broadcast_to(lm.bad, nf_i.shape), lm.why)
    i1, i4, vsg = (np.broadcast_to(x, nf_i.shape) for x in (i1, i4, vsg))
    # pair: M1 at i1 with VS = vcm - VGS1, VSB = VS
    vs = np.full(nf_i.shape, vcm - 0.6)
    for _ in range(5):
        vs = np.clip(vs, 0.0, vcm)
        vgs1 = _vgs_for_id(n, m, l_i, i1 / nf_i, vdd - vsg - vs, vs, "pair M1")
        vs = vcm - vgs1
    m.flag(vs < 0, "pair: the tail node VS below 0 V")
    vs = np.clip(vs, 0.0, vcm)
    vds1 = vdd - vsg - vs
    vds2 = vcm - vs
    q1 = _at(n, m, l_i, vgs1, vds1, vs, "pair M1")
    vgs2 = _vgs_for_id(n, m, l_i, i4 / nf_i, vds2, vs, "pair M2")
    q2 = _at(n, m, l_i, vgs2, vds2, vs, "pair M2")
    q3 = _at(p, m, l_l, vsg, vsg, 0.0, "load M3")
    q4 = _at(p, m, l_l, vsg, vsd4, 0.0, "load M4")
    # tail M5 at VDS = VS, the bias diode M6 (one finger) at the tail's current over nf_t
    nf_t = tail["nf_t"]
    vgs5 = _vgs_for_id(n, m, TAIL_L_UM, i_tail / nf_t, vs, 0.0, "tail M5")
    q5 = _at(n, m, TAIL_L_UM, vgs5, vs, 0.0, "tail M5")
    m6 = _Mask(it.size)
    vgs6 = np.full(it.shape, 0.7)
    for _ in range(4):
        vgs6 = _vgs_for_id(n, m6, TAIL_L_UM, it / nf_t, vgs6, 0.0, "bias M6")
    q6 = _at(n, m6, TAIL_L_UM, vgs6, vgs6, 0.0, "bias M6")
    m.flag(np.broadcast_to(m6.bad, nf_i.shape), m6.why)
    vgs6 = np.broadcast_to(vgs6, nf_i.shape)
    q6 = {k: np.broadcast_to(v, nf_i.shape) for k, v in q6.items()}
    gm1, gm2 = nf_i * q1["gm_s"], nf_i * q2["gm_s"]
    gm_i = 0.5 * (gm1 + gm2)
    gm_l = 0.5 * nf_l * (q3["gm_s"] + q4["gm_s"])
    gds2, gds4 = nf_i * q2["gds_s"], nf_l * q4["gds_s"]
    # drain junctions of M2 and M4 and their gate-drain capacitances at the output (eqs. 6.14 to 6.24)
    c_di = junction_cap(env, "nfet_01v8", l_i, nf_i, vcm) + nf_i * q2["cgd_f"]
    c_dl = junction_cap(env, "pfet_01v8", l_l, nf_l, vdd - vcm) + nf_l * q4["cgd_f"]
    c_out = env.cl + c_di + c_dl + wire["vout"]
    nd_v = vdd - vsg
    nf6 = tail.get("nf6", 1)
    n_spares = 2 if tail.get("spares") else 0
    e = {
        "gm1": gm1, "gmb1": nf_i * q1["gmb_s"], "gds1": nf_i * q1["gds_s"],
        "gm2": gm2, "gmb2": nf_i * q2["gmb_s"], "gds2": gds2,
        "gm3": nf_l * q3["gm_s"], "gds3": nf_l * q3["gds_s"], "gm4": nf_l * q4["gm_s"], "gds4": gds4,
        "gm5": nf_t * q5["gm_s"], "gds5": nf_t * q5["gds_s"],
        "g_nb": nf6 * (q6["gm_s"] + q6["gds_s"]),
        "cgd1": nf_i * q1["cgd_f"], "cgs1": nf_i * q1["cgs_f"], "cgd4": nf_l * q4["cgd_f"],
        "cgd5": nf_t * q5["cgd_f"],
        "c_nd": (junction_cap(env, "nfet_01v8", l_i, nf_i, float(np.mean(nd_v)))
                 + junction_cap(env, "pfet_01v8", l_l, nf_l, float(np.mean(vsg)))
                 + nf_l * (q3["cgg_f"] - q3["cgd_f"]) + nf_l * (q4["cgg_f"] - q4["cgd_f"]) + wire["nd"]),
        "c_out": c_out,
        "c_tail": (2 * junction_cap(env, "nfet_01v8", l_i, nf_i, float(np.mean(vs)))
                   + junction_cap(env, "nfet_01v8", TAIL_L_UM, nf_t, float(np.mean(vs))) + nf_i * q2["cgs_f"]
                   + wire["tail"]),
        "c_nb": (nf_t * (q5["cgg_f"] - q5["cgd_f"]) + nf6 * (q6["cgg_f"] - q6["cgd_f"])
                 + junction_cap(env, "nfet_01v8", TAIL_L_UM, nf6, float(np.mean(vgs6)))
                 + n_spares * q6["cgg_f"] + wire["nb"]),
    }
    gmid_i = 0.5 * (q1["gm_id"] + q2["gm_id"])
    gmid_l = 0.5 * (q3["gm_id"] + q4["gm_id"])
    ugb_61 = thesis.ugb_hz(gm_i, c_out)
    out = {
        "nf_i": nf_i, "i_tail": i_tail, "i1": i1, "i4": i4, "vs": vs, "vsg_l": vsg, "vgs1": vgs1, "vgs2": vgs2,
        "vds1": vds1, "vds2": vds2, "gm_i": gm_i, "gm_l": gm_l, "gds_i": gds2, "gds_l": gds4,
        "gm_id_i": gmid_i, "gm_id_l": gmid_l, "c_di": c_di, "c_dl": c_dl, "c_out": c_out, "c_nd": e["c_nd"],
        "ad_eq_6_3": thesis.ad(gm_i, gds2, gds4), "ugb_61_hz": ugb_61,
        "sat_m1": vds1 - q1["vdsat_v"] - SAT_MARGIN_V, "sat_m2": vds2 - q2["vdsat_v"] - SAT_MARGIN_V,
        "sat_m4": vsd4 - q4["vdsat_v"] - SAT_MARGIN_V, "sat_m5": vs - q5["vdsat_v"] - SAT_MARGIN_V,
    }
    good = ~m.bad
    ugb = np.full(nf_i.shape, np.nan)
    if good.any():
        ugb[good] = ac.ugb_hz({k: (v[good] if np.ndim(v) else v) for k, v in e.items()}, ugb_61[good])
    out["ugb_hz"] = ugb
    ad_net = np.full(nf_i.shape, np.nan)
    if good.any():
        ad_net[good] = np.abs(ac.gain({k: (v[good] if np.ndim(v) else v) for k, v in e.items()}, 1.0))
    # the gain the procedure holds and predicts: the network's at 1 Hz, which keeps what eq. 6.3 leaves out (M1's
    # gds and the mirror's gm3 and gds3 at short L: on the grid's L 0.15 um stages eq. 6.3 read 7% high)
    out["ad"] = ad_net
    m.flag(good & ~np.isfinite(ugb), "the gain's unity crossing lies outside a twentieth to five times eq. 6.1's")
    nan = np.full(nf_i.shape, np.nan)
    out.update(g_i=nan, g_l=nan, thermal_v2=nan, flicker_v2=nan, tail_bias_v2=nan, other_v2=nan, irn_v=nan,
               gm_noise=nan)
    if noise:
        f1 = noise_fit(n, m, l_i, q1["gm_id"], q1["id_a"], vds1, vs, "pair M1")
        f2 = noise_fit(n, m, l_i, q2["gm_id"], q2["id_a"], vds2, vs, "pair M2")
        f3 = noise_fit(p, m, l_l, q3["gm_id"], q3["id_a"], vsg, 0.0, "load M3")
        f4 = noise_fit(p, m, l_l, q4["gm_id"], q4["id_a"], vsd4, 0.0, "load M4")
        f5 = noise_fit(n, m, TAIL_L_UM, q5["gm_id"], q5["id_a"], vs, 0.0, "tail")
        f6 = noise_fit(n, m, TAIL_L_UM, q6["gm_id"], q6["id_a"], vgs6, 0.0, "bias diode")
        f, t_k = env.f_noise, env.t_k
        e["s_m1"] = ac.drain_noise(f1["thermal_g"], gm1, nf_i, f1["flicker_k"], f1["flicker_alpha"], f, t_k)
        e["s_m2"] = ac.drain_noise(f2["thermal_g"], gm2, nf_i, f2["flicker_k"], f2["flicker_alpha"], f, t_k)
        e["s_m3"] = ac.drain_noise(f3["thermal_g"], e["gm3"], nf_l, f3["flicker_k"], f3["flicker_alpha"], f, t_k)
        e["s_m4"] = ac.drain_noise(f4["thermal_g"], e["gm4"], nf_l, f4["flicker_k"], f4["flicker_alpha"], f, t_k)
        e["s_m5"] = ac.drain_noise(f5["thermal_g"], e["gm5"], nf_t, f5["flicker_k"], f5["flicker_alpha"], f, t_k)
        e["s_bias"] = ac.drain_noise(f6["thermal_g"], nf6 * q6["gm_s"], nf6, f6["flicker_k"], f6["flicker_alpha"],
                                     f, t_k)
        good = ~m.bad
        irn = np.full(nf_i.shape, np.nan)
        tail_bias = np.full(nf_i.shape, np.nan)
        # each device's thermal and flicker parts, referred to the input
        own = {"m1": (f1, gm1, nf_i), "m2": (f2, gm2, nf_i), "m3": (f3, e["gm3"], nf_l), "m4": (f4, e["gm4"], nf_l),
               "m5": (f5, e["gm5"], nf_t), "bias": (f6, nf6 * q6["gm_s"], nf6)}
        split = {k: (np.full(nf_i.shape, np.nan), np.full(nf_i.shape, np.nan)) for k in own}
        if good.any():
            irn[good], parts, amag = ac.noise({k: (v[good] if np.ndim(v) else v) for k, v in e.items()}, f, t_k)
            tail_bias[good] = (parts["m5"] + parts["bias"]) / amag ** 2
            for k, (fit, gm, fingers) in own.items():
                th = np.broadcast_to(ac.drain_noise(fit["thermal_g"], gm, fingers, 0.0, 1.0, f, t_k), nf_i.shape)
                fl = np.broadcast_to(ac.drain_noise(0.0, gm, fingers, fit["flicker_k"], fit["flicker_alpha"], f, t_k),
                                     nf_i.shape)
                share = th[good] / (th[good] + fl[good])
                split[k][0][good] = parts[k] * share / amag ** 2
                split[k][1][good] = parts[k] * (1 - share) / amag ** 2
        out["split_v2"] = split
        fi = {"thermal_g": 0.5 * (f1["thermal_g"] + f2["thermal_g"])}
        fl = {"thermal_g": 0.5 * (f3["thermal_g"] + f4["thermal_g"])}
        thermal = thesis.irn2_thermal(gm_i, gm_l, t_k, fi["thermal_g"], fl["thermal_g"])
        flicker = (nf_i * (f1["flicker_k"] / f ** f1["flicker_alpha"] + f2["flicker_k"] / f ** f2["flicker_alpha"])
                   + nf_l * (f3["flicker_k"] / f ** f3["flicker_alpha"]
                             + f4["flicker_k"] / f ** f4["flicker_alpha"])) / gm_i ** 2
        out.update(g_i=fi["thermal_g"], g_l=fl["thermal_g"], thermal_v2=thermal, flicker_v2=flicker,
                   tail_bias_v2=tail_bias, other_v2=irn ** 2 - thermal - flicker, irn_v=irn)
        # the noise step of the procedure: eq. 6.9's root on the budget that the pair's and load's flicker and
        # the tail and bias path leave
        out["gm_noise"] = thesis_root(fi, fl, gm_l, env, flicker + tail_bias)
    return out, m


def thesis_root(fi, fl, gm_l, env, off_v2):
    """The noise target's gmi by eq. 6.9 at each point, on the budget IRN^2 - off_v2 that the noise eq. 6.2
    leaves out (flicker, the tail and bias path) leaves; +inf where that budget is gone. The target is
    env.irn_target (None: NaN)."""
    target = getattr(env, "irn_target", None)
    if target is None:
        return np.full(np.shape(gm_l), np.nan)
    budget_ok = np.isfinite(off_v2) & (off_v2 < target ** 2)
    out = np.full(np.shape(gm_l), np.inf)
    if budget_ok.any():
        out[budget_ok] = thesis.gm_for_noise_s(target, gm_l[budget_ok], env.t_k, fi["thermal_g"][budget_ok],
                                               fl["thermal_g"][budget_ok], off_v2[budget_ok])
    return out


def load_fingers(env, l_l, i_half, gm_id=LOAD_GM_ID):
    """Load fingers at gm_id (LOAD_GM_ID for the procedure): even, at least 2 (M3 M4 M4 M3)."""
    p = env.p
    vsd = env.vdd - env.vcm
    vsg = p.vgs_for_gm_id(l_l, gm_id, vsd, 0.0)
    per_finger = float(p.at(l_l, vsg, vsd, 0.0)["id_a"])
    return max(2, 2 * int(round(i_half / per_finger / 2)))


def planned_tail(env, i_tail):
    """The tail as the sizing scan sees it at i_tail: with the reference, N = i_tail over the spare nominal
    (rounded) and the reference's diode of nf6 fingers with the two spare sinks on nb; without it, TAIL_GM_ID
    fingers and a one-finger diode fed by an ideal current."""
    if env.spare_nom:
        if env.reference is None:
            raise ValueError("a stage with its bias is planned on its reference: size() sizes it first")
        nf_t = max(1, int(round(i_tail / env.spare_nom)))
        return {"nf_t": nf_t, "nf6": env.reference["nf6"], "spares": True}
    return {"nf_t": tail_fingers(env, i_tail)}


def tail_fingers(env, i_tail):
    """Tail fingers of a stage without its bias: TAIL_GM_ID at TAIL_L_UM."""
    n = env.n
    vgs = n.vgs_for_gm_id(TAIL_L_UM, TAIL_GM_ID, 0.4, 0.0)
    per_finger = float(n.at(TAIL_L_UM, vgs, 0.4, 0.0)["id_a"])
    return max(1, int(round(i_tail / per_finger)))


# ---------------------------------------------------------------- one pair of lengths

def _best(figure, values, sense, unit, goal, pick, nf, l_i, l_l, nf_l, gm_id_l):
    """The best of `values` over the points `pick` (max or min), with the design there."""
    k = np.where(pick)[0]
    j = k[np.argmax(values[k])] if sense == "max" else k[np.argmin(values[k])]
    return {"figure": figure, "value": float(values[j]), "unit": unit, "goal": float(goal), "sense": sense,
            "design": {"l_i": l_i, "l_l": l_l, "nf_i": int(nf[j]), "nf_l": int(nf_l), "load_gm_id": gm_id_l}}


def try_lengths(env, tg, l_i, l_l, i_tail, load_gm_id=LOAD_GM_ID):
    """The procedure at one (Li, Ll), load gm/ID and tail current: (design dict) or raises Refused, which
    carries the best figure of its binding step over the pair's widths."""
    i_half = i_tail / 2
    try:
        nf_l = load_fingers(env, l_l, i_half, load_gm_id)
    except tables.Uncharacterised as err:
        raise Refused("tables", f"load at Ll = {l_l:g} um: {err}") from None
    try:
        nf = pair_line(env, l_i, i_tail)
        tail = planned_tail(env, i_tail)
        key = (l_i, l_l, nf_l, i_tail, tail["nf_t"], tail.get("nf6", 1), bool(tail.get("spares")))
        if key not in env.solved:
            # the retries at a smaller margin reuse one current's 330 solutions; a bisection on the current
            # never does, so the store is emptied rather than left to grow
            if len(env.solved) >= SOLVED_MAX:
                env.solved.clear()
            env.irn_target = None
            env.solved[key] = solve(env, l_i, nf, l_l, nf_l, i_tail, tail)
        r, m = env.solved[key]
    except tables.Uncharacterised as err:
        raise Refused("tables", f"Li = {l_i:g} um, Ll = {l_l:g} um: {err}") from None
    env.irn_target = tg["irn_v"]
    r = dict(r)
    r["gm_noise"] = thesis_root({"thermal_g": r["g_i"]}, {"thermal_g": r["g_l"]}, r["gm_l"], env,
                                r["flicker_v2"] + r["tail_bias_v2"])
    ok = ~m.bad
    if not ok.any():
        raise Refused("tables", f"Li = {l_i:g} um, Ll = {l_l:g} um: every Wi leaves the tables ({m.why})")
    where = f"Li = {l_i:g} um, Ll = {l_l:g} um, I = {i_tail * 1e6:.4g} uA"
    if load_gm_id != LOAD_GM_ID:
        where += f", load at gm/ID {load_gm_id:g}"

    def best(figure, values, sense, unit, goal, pick):
        return _best(figure, values, sense, unit, goal, pick, nf, l_i, l_l, nf_l, load_gm_id)
    trace = {"l_i": l_i, "l_l": l_l, "nf_l": nf_l, "nf_t": tail["nf_t"], "load_gm_id": load_gm_id}
    gain = ok & (r["ad"] >= tg["ad"])
    if not gain.any():
        raise Refused("gain", f"{where}: Ad reaches at most {np.max(r['ad'][ok]):.4g} V/V against "
                              f"{tg['ad']:.4g} (Wi up to {2 * int(nf[ok][-1])} um)",
                      best("ad", r["ad"], "max", "V/V", tg["ad"], ok))
    a = int(np.argmax(gain))
    trace["A"] = a
    ugb = gain & (np.arange(nf.size) >= a) & (r["ugb_hz"] >= tg["ugb_hz"])
    if not ugb.any():
        top = np.max(r["ugb_hz"][gain])
        raise Refused("ugb", f"{where}: UGB reaches at most {top / 1e6:.4g} MHz where Ad holds, against "
                             f"{tg['ugb_hz'] / 1e6:.4g} MHz",
                      best("ugb_mhz", r["ugb_hz"] / 1e6, "max", "MHz", tg["ugb_hz"] / 1e6, gain))
    u = int(np.argmax(ugb))
    trace["U"] = u
    if np.all(r["flicker_v2"][ugb] >= tg["irn_v"] ** 2):
        raise Refused("flicker floor", f"{where}: flicker alone reads at least "
                                       f"{math.sqrt(np.min(r['flicker_v2'][ugb])) * 1e9:.4g} nV/rtHz against "
                                       f"{tg['irn_v'] * 1e9:.4g} nV/rtHz",
                      best("flicker_nv", np.sqrt(r["flicker_v2"]) * 1e9, "min", "nV/rtHz", tg["irn_v"] * 1e9,
                           ugb))
    noise = ugb & (np.arange(nf.size) >= u) & (r["gm_i"] >= r["gm_noise"])
    if not noise.any():
        k = np.where(ugb)[0]
        low = k[np.argmin(r["irn_v"][k])]
        raise Refused("noise", f"{where}: gmi reaches {r['gm_i'][low] * 1e6:.4g} uS against the root of eq. 6.9 "
                               f"{r['gm_noise'][low] * 1e6:.4g} uS (IRN at best {r['irn_v'][low] * 1e9:.4g} "
                               f"nV/rtHz against {tg['irn_v'] * 1e9:.4g}) while Ad and UGB hold",
                      best("noise_nv", r["irn_v"] * 1e9, "min", "nV/rtHz", tg["irn_v"] * 1e9, ugb))
    # every device in saturation at vcm: moving right lowers the pair's VGS, which raises VS (M2 and the
    # tail gain headroom) and lowers M1's VDS, so the first point of the rest that holds all is taken
    devs = ("m1", "m2", "m4", "m5")
    sat = np.all([r[f"sat_{dev}"] >= 0 for dev in devs], axis=0)
    k0 = int(np.argmax(noise))
    if not (noise & sat).any():
        worst = min(devs, key=lambda dev: r[f"sat_{dev}"][k0])
        least = np.min([r[f"sat_{dev}"] for dev in devs], axis=0) + SAT_MARGIN_V
        raise Refused("saturation", f"{where}, Wi = {2 * int(nf[k0])} um and wider: {worst.upper()} has VDS - "
                                    f"VDsat = {(r[f'sat_{worst}'][k0] + SAT_MARGIN_V) * 1e3:.0f} mV at vcm = "
                                    f"{env.vcm:g} V, under 50 mV, wherever Ad, UGB and noise hold",
                      best("vds_over_vdsat_mv", least * 1e3, "max", "mV", SAT_MARGIN_V * 1e3, noise))
    held = noise & sat
    off = mismatch.offset_sigma({"model": "nfet_01v8", "l_um": l_i, "nf": nf},
                                {"model": "pfet_01v8", "l_um": l_l, "nf": nf_l}, r["gm_l"] / r["gm_i"], FINGER_W_UM)
    if tg.get("offset_v") is not None:
        if not (held & (off <= tg["offset_v"])).any():
            raise Refused("offset", f"{where}: the input offset sigma reads at least {np.min(off[held]) * 1e3:.3g} mV "
                                    f"against {tg['offset_v'] * 1e3:.3g} mV wherever the rest holds",
                          best("offset_mv", off * 1e3, "min", "mV", tg["offset_v"] * 1e3, held))
        held = held & (off <= tg["offset_v"])
    k = int(np.argmax(held))
    trace["N"] = k
    pick = {key: (float(val[k]) if np.ndim(val) else float(val)) for key, val in r.items() if key != "split_v2"}
    pick.update(l_i=l_i, l_l=l_l, nf_i=int(nf[k]), nf_l=nf_l, tail_plan=tail, load_gm_id=load_gm_id,
                offset_v=float(off[k]))
    line = {key: r[key] for key in ("nf_i", "ad", "ugb_hz", "irn_v", "gm_i", "gm_noise")}
    line["ok"] = ok
    trace["line"] = line
    pick["trace"] = trace
    return pick


def pair_line(env, l_i, i_tail):
    """The pair's widths on the constant-power line: nf_i = 4, 8, ... up to NF_PAIR_MAX, and no wider than the
    width at which a finger's current falls 10% under the least current of the noise sub-grids at Li (every
    point past it is refused by the noise fit anyway, so the answer is the same and the line is shorter)."""
    n = env.n
    least = min(float(n.noise_branch(l_i, vds, vsb)["id_a"][0]) for vds in n.noise_vds_v for vsb in n.noise_vsb_v)
    top = min(NF_PAIR_MAX, int(1.1 * i_tail / 2 / least) + PAIR_STEP)
    return np.arange(PAIR_STEP, max(top, PAIR_STEP) + 1, PAIR_STEP)


def length_pairs():
    """(Li, Ll) in the order tried: Li from the shortest, then Ll >= Li from the shortest."""
    return [(li, ll) for li in L_GRID_UM for ll in L_GRID_UM if ll >= li]


def size_at(env, tg, i_tail, accept=None, loads=LOAD_GM_IDS):
    """The first (Li, Ll) that meets everything at i_tail (and `accept(design)`, which may raise Refused), the
    load at each gm/ID of `loads` in turn; raises the refusal that got furthest otherwise."""
    refusals = []
    for gm_id_l in loads:
        for l_i, l_l in length_pairs():
            try:
                d = try_lengths(env, tg, l_i, l_l, i_tail, gm_id_l)
                if accept is not None:
                    d = accept(d, i_tail)
                d["tried"] = len(refusals) + 1
                d["refusals_before"] = summary(refusals)
                return d
            except Refused as err:
                refusals.append(err)
    raise furthest(refusals)


def summary(refusals):
    counts = {}
    for r in refusals:
        counts[r.binding] = counts.get(r.binding, 0) + 1
    return counts


def furthest(refusals):
    """The refusal whose procedure got furthest (gain < UGB < flicker floor < noise < saturation: a noise refusal
    has passed the flicker floor); among those, the one whose best figure is best (the first in the order tried
    on a tie or where none carries a figure)."""
    top = max(ORDER[r.binding] for r in refusals)
    same = [r for r in refusals if ORDER[r.binding] == top]
    chosen = same[0]
    for r in same[1:]:
        b, c = r.best, chosen.best
        if b is not None and (c is None or (b["value"] > c["value"] if b["sense"] == "max" else
                                            b["value"] < c["value"])):
            chosen = r
    counts = ", ".join(f"{k} {v}" for k, v in sorted(summary(refusals).items()))
    text = chosen.text
    b = chosen.best
    if b is not None:
        dsg = b["design"]
        text = (f"{b['figure']} at best {b['value']:.4g} {b['unit']} against {b['goal']:.4g} {b['unit']} over "
                f"everything tried, at Li {dsg['l_i']:g} um, Ll {dsg['l_l']:g} um, Wi {2 * dsg['nf_i']} um, {dsg['nf_l']} "
                f"load fingers (gm/ID {dsg['load_gm_id']:g}); there {text}")
    return Refused(chosen.binding, f"{text} [every grid L and load tried: {len(refusals)} (Li, Ll, load) refused: "
                                   f"{counts}]", b)


# ---------------------------------------------------------------- the loaded Ad*UGB bound (section 6.5)

def ad_ugb_bound(env, i_tail):
    """The loaded Ad*UGB bound of the thesis, section 6.5: the greatest eq. 6.12 in SI (kn = gmi^2 Li / (Wi Io),
    (dxd/dVDS) = 2 L gd / Io from the tables at each point's bias, C = Cdi + Cdl + CL as eqs. 6.35 to 6.37
    load it) over (Li, Ll) and Wi at i_tail, where every device is in saturation at vcm. Returns a dict with
    where it is, or None if no point lies in the tables."""
    best = None
    nf = np.arange(PAIR_STEP, NF_PAIR_MAX + 1, PAIR_STEP)
    env.irn_target = None
    for l_i, l_l in length_pairs():
        try:
            nf_l = load_fingers(env, l_l, i_tail / 2)
            r, m = solve(env, l_i, nf, l_l, nf_l, i_tail, planned_tail(env, i_tail), noise=False)
        except tables.Uncharacterised:
            continue
        ok = ~m.bad & (r["sat_m1"] >= 0) & (r["sat_m2"] >= 0) & (r["sat_m4"] >= 0)
        if not ok.any():
            continue
        w_i = nf * FINGER_W_UM * 1e-6
        kn = r["gm_i"] ** 2 * (l_i * 1e-6) / (w_i * i_tail)
        dxd_n = 2 * (l_i * 1e-6) * r["gds_i"] / i_tail
        dxd_p = 2 * (l_l * 1e-6) * r["gds_l"] / i_tail
        prod = thesis.ad_ugb_hz(kn, w_i, l_i * 1e-6, dxd_n, l_l * 1e-6, dxd_p, r["c_out"])
        prod = np.where(ok, prod, -np.inf)
        k = int(np.argmax(prod))
        if best is None or prod[k] > best["ad_ugb_hz"]:
            best = {"ad_ugb_hz": float(prod[k]), "l_i": l_i, "l_l": l_l, "nf_i": int(nf[k]), "nf_l": nf_l,
                    "kn": float(kn[k]), "dxd_n": float(dxd_n[k]), "dxd_p": float(dxd_p[k]),
                    "c_di": float(r["c_di"][k]), "c_dl": float(r["c_dl"][k]),
                    "f_load": float(thesis.load_factor(r["c_di"][k], r["c_dl"][k], env.cl)),
                    "ad": float(r["ad_eq_6_3"][k]), "ugb_hz": float(r["ugb_61_hz"][k]),
                    "ad_net": float(r["ad"][k]), "ugb_net_hz": float(r["ugb_hz"][k])}
    return best



# ---------------------------------------------------------------- the tail diode of a stage without its bias

def diode_vgs(env, i_a, l_um=TAIL_L_UM):
    """VGS of a one-finger nfet diode at i_a (VDS = VGS)."""
    v = np.full(np.shape(i_a), 0.7)
    for _ in range(5):
        v = env.n.vgs_for_id(l_um, i_a, v, 0.0)
    return v



# ---------------------------------------------------------------- a drawn design at one table set

def predict(env, d, tail_ratio=1.0, noise=True):
    """Figures of a sized design at env: the stage at the tail current its bias gives there (the reference's,
    predicted by tensyn/bias.py at the stage's own tail node, or the sized current for a stage without its
    bias). tail_ratio scales the tail mirror (0.5: halved). The drawn wiring counts where the design carries it."""
    wire = d.get("wire")
    if d.get("bias") and "devices" in d["bias"]:
        b = d["bias"]
        devs = reference_devices(b["devices"], b["n_tail"])
        vs = env.vcm - 0.6
        tail = {"nf_t": b["n_tail"] * tail_ratio, "nf6": b["nf6"], "spares": True}
        for _ in range(4):
            q = bias.predict(devs, env.ts, env.temp_c, tail_vds_v=max(vs, float(env.n.vds_v[0])), vdd_v=env.vdd,
                             sheet=env.sheet)
            i_tail = q["i_tail"] * tail_ratio
            env.irn_target = None
            r, m = solve(env, d["l_i"], d["nf_i"], d["l_l"], d["nf_l"], i_tail, tail, noise=False, wire=wire)
            vs = float(r["vs"][0])
        spare = q["i_spare"]
        iref = reference_supply(q)
        power = env.vdd * (i_tail + iref + 2 * spare)
    else:
        i_tail = d["i_tail"] * tail_ratio
        tail = {"nf_t": d["nf_t"] * tail_ratio}
        spare, iref = 0.0, d.get("ibias", 0.0) * tail_ratio
        power = env.vdd * i_tail
    env.irn_target = None
    r, m = solve(env, d["l_i"], d["nf_i"], d["l_l"], d["nf_l"], i_tail, tail, noise=noise, wire=wire)
    if m.bad.any():
        raise Refused("tables", f"{env.corner} {env.temp_c} C: {m.why}")
    out = {k: float(v[0]) for k, v in r.items() if np.ndim(v)}
    if "split_v2" in r:
        out["split_v2"] = {k: (float(a[0]), float(b[0])) for k, (a, b) in r["split_v2"].items()}
    out.update(power_w=power, i_tail=i_tail, i_ref=iref, i_spare=spare)
    return out


def noise_split(env, d):
    """The sized design's input noise at env split by device: {m1 ... m5, m6 (the bias diode): {"thermal",
    "flicker": V^2/Hz}, "total": V^2/Hz}, at the tail current that predict() takes."""
    r = predict(env, d)
    names = {"m1": "m1", "m2": "m2", "m3": "m3", "m4": "m4", "m5": "m5", "m6": "bias"}
    out = {dev: {"thermal": float(r["split_v2"][k][0]), "flicker": float(r["split_v2"][k][1])}
           for dev, k in names.items()}
    out["total"] = r["irn_v"] ** 2
    return out


# ---------------------------------------------------------------- the whole sizing

def reference_devices(devices, n_tail):
    """The reference's device list with the tail M5 at n_tail fingers."""
    out = []
    for dev in devices:
        dev = {**dev, "pins": dict(dev["pins"])}
        if dev.get("role") == "tail":
            dev["nf"] = int(n_tail)
        out.append(dev)
    return out


def reference_tail_unit(ref):
    """A tail finger's current at the centre of the sized reference's 30 points (flat and card), A."""
    nf5 = int(next(dev["nf"] for dev in ref["devices"] if dev["role"] == "tail"))
    return bias.centre([q["i_tail"] for q in ref["points"]]) / nf5


def reference_supply(q):
    """Current that the reference draws from vdd_bias, from bias.predict's figures: each loop's two branches, the
    two outputs into the diode and the start-up's sense branch."""
    return 2 * q["i_core"] + q["i_core_out"] + 2 * q["i_vgsr"] + q["i_vgsr_out"] + q["i_sense"]


def tail_current_max(s, env=None):
    """Tail current at the power limit: (P - P_bias) / VDD, with the bias at its spare nominal (the reference's
    own supply current, predicted at env, where the stage has one)."""
    p_bias = s["vdd_v"] * 3 * s["spare_nominal_ua"] * 1e-6 if s["bias"] else 0.0
    if s["bias"] and env is not None and env.reference is not None:
        q = bias.predict(env.reference["devices"], env.ts, env.temp_c)
        p_bias = s["vdd_v"] * (reference_supply(q) + 2 * q["i_spare"])
    return (s["power_uw"] * 1e-6 - p_bias) / s["vdd_v"]


def least_current(env, tg, i_max, accept=None, steps=40):
    """The least tail current at which the procedure meets everything (bisection on a log scale, at most
    `steps` halvings, to 0.2%); raises the refusal at i_max when even that fails (where only the area refuses
    i_max, from the first current below it that passes, in at most AREA_WALK_STEPS steps of 15%)."""
    hi = i_max
    try:
        d_hi = size_at(env, tg, i_max, accept)
    except Refused as err:
        # the drawn area grows with the current (the tail's fingers, the pair's width): where the area alone
        # refuses the power limit, walk down in 15% steps to the first current that the procedure meets
        if err.binding != "area":
            raise
        for k in range(1, AREA_WALK_STEPS + 1):
            hi = i_max * 0.85 ** k
            try:
                d_hi = size_at(env, tg, hi, accept, (LOAD_GM_ID,))
                break
            except Refused:
                continue
        else:
            raise err
    lo = i_max / 1000
    # the bisection keeps the load's gm/ID of the design at the top: a refusal tries one load, not all
    loads = (d_hi["load_gm_id"],)
    for _ in range(steps):
        if hi / lo < 1.002:
            break
        mid = math.sqrt(lo * hi)
        try:
            d_hi = size_at(env, tg, mid, accept, loads)
            hi = mid
        except Refused:
            lo = mid
    return hi, d_hi


def finisher(env, s, area_max_um2=None):
    """The accept step of the sizing: the tail (its fingers on the reference where the specification has one),
    the tail's saturation at vcm, and the drawn area of the floorplan against area_max_um2 (None: not
    judged)."""
    from tensyn.layout import floorplan

    def accept(d, i_tail):
        d = dict(d)
        d["i_tail"] = i_tail
        vs = d["vs"]
        if s["bias"]:
            # the tail's fingers: enough that the reference's unit finger at this set, at the tail's VDS,
            # gives at least i_tail here
            devs = env.reference["devices"]
            nf5 = int(next(dev["nf"] for dev in devs if dev["role"] == "tail"))
            unit = bias.predict(devs, env.ts, env.temp_c, tail_vds_v=max(vs, float(env.n.vds_v[0])))["i_tail"] / nf5
            n_tail = max(1, math.ceil(i_tail / unit * (1 - 1e-9)))
            d["bias"] = {"devices": env.reference["devices"], "n_tail": n_tail, "nf6": env.reference["nf6"]}
        else:
            d["bias"] = None
        n_tail = d["bias"]["n_tail"] if d["bias"] else d["tail_plan"]["nf_t"]
        d["nf_t"] = n_tail
        if d["bias"] is None:
            d["ibias"] = ibias_for(env, i_tail, n_tail, vs)
        d["area_um2"] = None
        if d["bias"] is not None:
            try:
                d["area_um2"] = floorplan.area_um2(record(d))
            except floorplan.LayoutError as err:
                raise Refused("area", f"Li = {d['l_i']:g} um, Wi = {2 * d['nf_i']} um: the floorplan cannot "
                                      f"draw it: {err}") from None
            if area_max_um2 is not None and d["area_um2"] > area_max_um2:
                raise Refused("area", f"Li = {d['l_i']:g} um, Ll = {d['l_l']:g} um, Wi = {2 * d['nf_i']} um: "
                                      f"drawn area {d['area_um2']:.0f} um^2 against {area_max_um2:.0f} um^2")
        return d
    return accept


def drawn_wiring(d):
    """The design with what its floorplan draws on the stage's nets, tracks and device cells (design["wire"],
    {net: F}); the scan leaves it out, and every prediction of the design counts it."""
    from tensyn.layout import wiring
    caps = wiring.drawn_caps(record(d))
    return {**d, "wire": {net: float(caps.get(net, 0.0)) for net in WIRED}}


def ibias_for(env, i_tail, n_tail, vs):
    """The current into the diode M6 (one finger) that makes the tail of n_tail fingers, at its own VDS = VS,
    carry i_tail: the `ibias` input of a stage without its bias."""
    iref = i_tail / n_tail
    for _ in range(30):
        vgs6 = float(diode_vgs(env, iref))
        iref *= i_tail / (n_tail * float(env.n.at(TAIL_L_UM, vgs6, max(vs, float(env.n.vds_v[0])), 0.0)["id_a"]))
    return iref


# ---------------------------------------------------------------- the design record

def _mos(name, role, model, l_um, nf, d, g, s, b):
    return {"name": name, "role": role, "model": model, "l_um": float(l_um), "nf": int(nf),
            "pins": {"d": d, "g": g, "s": s, "b": b}}


def record(d, cell="ota5t"):
    """The design record (design.toml as a dict) of a sized design: the stage, and the reference where the
    specification gives one, else a diode M6 on an `ibias` port that mirrors into the tail."""
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    b = d.get("bias")
    vdd = "vdd_stage" if b else "vdd"
    nb = "nb" if b else "ibias"
    devs = [
        _mos("M1", "pair_a", nfet, d["l_i"], d["nf_i"], "nd", "vinp", "tail", "vss"),
        _mos("M2", "pair_b", nfet, d["l_i"], d["nf_i"], "vout", "vinn", "tail", "vss"),
        _mos("M3", "load_diode", pfet, d["l_l"], d["nf_l"], "nd", "nd", vdd, vdd),
        _mos("M4", "load_out", pfet, d["l_l"], d["nf_l"], "vout", "nd", vdd, vdd),
        _mos("M5", "tail", nfet, TAIL_L_UM, d["nf_t"], "tail", nb, "vss", "vss"),
    ]
    if b and "devices" in b:
        devs += [dev for dev in reference_devices(b["devices"], d["nf_t"]) if dev["role"] != "tail"]
        ports = ["vinp", "vinn", "vout", "vdd_stage", "vdd_bias", "vss", "ispare_a", "ispare_b"]
    else:
        devs.append(_mos("M6", "bias_diode", nfet, TAIL_L_UM, 1, nb, nb, "vss", "vss"))
        ports = ["vinp", "vinn", "vout", "vdd", "vss", "ibias"]
    return {"cell": {"name": cell, "ports": ports, "finger_w_um": FINGER_W_UM}, "device": devs}


def _val(v):
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, int):
        return str(v)
    if isinstance(v, float):
        s = f"{v:.6g}"
        return s if any(c in s for c in ".en") else s + ".0"
    if isinstance(v, str):
        return '"' + v.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(v, dict):
        return "{" + ", ".join(f"{k} = {_val(x)}" for k, x in v.items()) + "}"
    if isinstance(v, (list, tuple)):
        return "[" + ", ".join(_val(x) for x in v) + "]"
    raise TypeError(f"cannot write {v!r} to TOML")


def toml_text(rec, first_line, sections=()):
    """The record as TOML: the first line names the command that wrote it; floats at 6 significant digits, so
    the same sizing writes the same bytes. `sections`: (name, dict) tables written after the devices."""
    out = [first_line, "[cell]"]
    out += [f"{k} = {_val(v)}" for k, v in rec["cell"].items()]
    for dev in rec["device"]:
        out += ["", "[[device]]"] + [f"{k} = {_val(v)}" for k, v in dev.items()]
    for name, table in sections:
        out += ["", f"[{name}]"]
        for k, v in table.items():
            out.append(f"{k} = {_val(v)}")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- robust mode: the rows where the limits file judges them

FIGURE_KEY = {"ac.ad": "ad", "ac.ugb_mhz": "ugb", "noise.vin_10mhz_nv": "noise", "power.total_uw": "power",
              "bias.tail_error_pct": "tail"}
ROBUST_RERUNS = 8
HELD = ("ad", "ugb", "noise")
DEFAULT_MARGIN = 0.03
MARGIN_STEPS = 5
MARGIN_FREE = ("power", "tail nominal", "limits", "tail")     # refusals that no margin moves
POWER_SPAN = 10.0
POWER_STEPS = 6
TAIL_NOMINAL_TOL = 0.05


def judged_points(limits_path):
    """{row key: (limit dict, [(process, temp_c) ...])} for the rows that sizing predicts, read from the limits
    file: a row's corners (all if it names none) at its `at` temperatures (else each corner's own)."""
    import tomllib
    from tensyn.spec import SpecError
    try:
        raw = tomllib.loads(Path(limits_path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as err:
        raise SpecError(f"{limits_path}: the limits file cannot be read: {err}") from None
    corners = {c["name"]: c for c in raw.get("corner", [])}
    out = {}
    for row in raw.get("spec", []):
        key = FIGURE_KEY.get(row.get("figure"))
        if row.get("figure", "").endswith(".area_um2"):
            key = "area"
        if key is None or row.get("stretch"):
            continue
        names = row.get("corners", list(corners))
        temps = row.get("at", {}).get("temp")
        pts = []
        for name in names:
            if name not in corners:
                raise SpecError(f"{limits_path}: row {row.get('name')} names corner {name!r}, which no [[corner]] "
                                f"defines")
            c = corners[name]
            for temp in (temps if temps is not None else [c.get("temp", 27)]):
                pts.append((c["process"], int(temp)))
        out[key] = ({k: row[k] for k in ("min", "max") if k in row}, pts)
    missing = [k for k in ("ad", "ugb", "noise", "power") if k not in out]
    if missing:
        raise Refused("limits", f"{limits_path}: no row of {', '.join(missing)} to hold")
    return out


def crossing_points(limits_path):
    """{row key: (limit dict, [(process, temp_c, res, vdd_v) ...])} of the Ad and UGB rows of a crossings limits
    file, and of its noise row where it has one, each at every corner it names, at the corner's own temperature,
    supply and resistor corner ("typ" where the corner gives none)."""
    import tomllib
    from tensyn.spec import SpecError
    try:
        raw = tomllib.loads(Path(limits_path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as err:
        raise SpecError(f"{limits_path}: the crossings' limits file cannot be read: {err}") from None
    corners = {}
    for c in raw.get("corner", []):
        try:
            corners[c["name"]] = (c["process"], int(c["temp"]), c.get("res", "typ"), float(c["vdd"]))
        except (KeyError, TypeError, ValueError) as err:
            raise SpecError(f"{limits_path}: corner {c.get('name')!r} lacks process, temp or vdd ({err})") from None
    out = {}
    for row in raw.get("spec", []):
        key = FIGURE_KEY.get(row.get("figure"))
        if key not in ("ad", "ugb", "noise") or row.get("stretch"):
            continue
        pts = []
        for name in row.get("corners", list(corners)):
            if name not in corners:
                raise SpecError(f"{limits_path}: row {row.get('name')} names corner {name!r}, which no [[corner]] "
                                f"defines")
            process, temp, res, vdd = corners[name]
            for tc in row.get("at", {}).get("temp", [temp]):
                pts.append((process, int(tc), res, vdd))
        out[key] = ({k: row[k] for k in ("min", "max") if k in row}, pts)
    missing = [k for k in ("ad", "ugb") if k not in out]
    if missing:
        raise Refused("limits", f"{limits_path}: no crossing row of {', '.join(missing)} to hold")
    return out


def stricter(one, other):
    """The tighter of two limit dicts, bound by bound: the greater min, the lesser max."""
    out = {}
    if "min" in one or "min" in other:
        out["min"] = max(one.get("min", -math.inf), other.get("min", -math.inf))
    if "max" in one or "max" in other:
        out["max"] = min(one.get("max", math.inf), other.get("max", math.inf))
    return out


def where(pt):
    """A judged point in words: 'sf 125 C', or 'sf 125 C, res high, 1.62 V' at a crossing."""
    text = f"{pt[0]} {pt[1]} C"
    if len(pt) > 2:
        if pt[2] != "typ":
            text += f", res {pt[2]}"
        text += f", {pt[3]:g} V"
    return text


def point_key(pt):
    """A judged point as a TOML key: sf_125, or sf_125_rhigh_1v62 at a crossing."""
    key = f"{pt[0]}_{pt[1]}".replace("-", "m")
    if len(pt) > 2:
        key += ("" if pt[2] == "typ" else f"_r{pt[2]}") + "_" + f"{pt[3]:.2f}".rstrip("0").replace(".", "v")
    return key


def beyond(env, s, i_tail):
    """Raise Refused("bound") when the specification's Ad*UGB lies past the loaded bound at its power."""
    b = ad_ugb_bound(env, i_tail)
    requested = s["ad"] * s["ugb_mhz"] * 1e6
    if b is not None and requested > b["ad_ugb_hz"]:
        raise Refused("bound", f"Ad*UGB = {requested / 1e6:.4g} MHz asked, beyond the loaded bound "
                               f"{b['ad_ugb_hz'] / 1e6:.4g} MHz at {i_tail * 1e6:.4g} uA (ratio "
                               f"{requested / b['ad_ugb_hz']:.3g}; best at Li {b['l_i']:g} um, Ll {b['l_l']:g} um, "
                               f"Wi {2 * b['nf_i']} um, f_load {b['f_load']:.3g})")


def size(s, root=tables.ROOT, least_power=False, limits_path=None, sets=None, margin=None):
    """Size a checked specification with its margins on Ad, UGB and noise: those that its [margins] gives, and
    `margin` (None: DEFAULT_MARGIN) on the others. Where the full margins refuse, the specification's own figures
    are tried, and a design that meets them is sized at the largest share of the margins that the tables reach
    (MARGIN_STEPS halvings); the refusal at the specification's own figures is the one raised. The result adds
    "margins_aimed", "margins" (those held in the sizing) and "held" (the predicted figures' distance from the
    specification's, nominal or, in robust mode, at the worst judged point)."""
    aimed = margins_aimed(s, margin)
    sets = {} if sets is None else sets
    envs = {}

    def run(scale):
        return _size(with_margins(s, aimed, scale), root, least_power, limits_path, sets, envs)
    try:
        res, scale = run(1.0), 1.0
    except Refused as err:
        if not any(aimed.values()) or err.binding in MARGIN_FREE:
            raise
        res, lo, hi = run(0.0), 0.0, 1.0
        for _ in range(MARGIN_STEPS):
            mid = 0.5 * (lo + hi)
            try:
                res, lo = run(mid), mid
            except Refused:
                hi = mid
        scale = lo
    res["margins_aimed"] = aimed
    res["margins"] = {k: v * scale for k, v in aimed.items()}
    res["held"] = held(res, s)
    return res


def least_power_met(s, root=tables.ROOT, least_power=False, limits_path=None, sets=None, span=POWER_SPAN,
                    steps=POWER_STEPS):
    """The least power_uw, from the specification's up to `span` times it, at which the sizing meets the
    specification's own figures (no margin on Ad, UGB and noise), by bisection on a log scale in `steps`
    halvings: (power_uw, result), or (None, None) where `span` times the power is refused too."""
    own = with_margins(s, {k: 0.0 for k in HELD}, 0.0)
    sets = {} if sets is None else sets
    envs = {}

    def run(power_uw):
        return _size({**own, "power_uw": power_uw}, root, least_power, limits_path, sets, envs)
    lo, hi = s["power_uw"], s["power_uw"] * span
    try:
        res = run(hi)
    except Refused:
        return None, None
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        try:
            res, hi = run(mid), mid
        except Refused:
            lo = mid
    return hi, res


def power_moves(binding):
    """Whether more power can move a refusal of this binding (a least-power search is worth running)."""
    return binding not in MARGIN_FREE or binding == "power"


def margins_aimed(s, margin=None):
    """{ad, ugb, noise: the margin aimed at}: the specification's [margins] where it gives one, else `margin`
    (None: DEFAULT_MARGIN)."""
    m = DEFAULT_MARGIN if margin is None else float(margin)
    if not (math.isfinite(m) and 0 <= m < 1):
        raise ValueError(f"margin {margin!r} must be a fraction in [0, 1)")
    given = s.get("margins_given", ())
    return {k: (s["margins"][k] if k in given else m) for k in HELD}


def with_margins(s, aimed, scale):
    out = dict(s)
    out["margins"] = {**s["margins"], **{k: v * scale for k, v in aimed.items()}}
    return out


def held(res, s):
    """{ad, ugb, noise: the predicted figure's distance from the specification's, as a fraction (positive:
    inside)}, at the nominal set or, in robust mode, at the worst judged point of each row."""
    if "at" in res:
        pts = res["rows"]
        ad = min(res["at"][pt]["ad"] for pt in pts["ad"][1])
        ugb = min(res["at"][pt]["ugb_hz"] for pt in pts["ugb"][1])
        irn = max(res["at"][pt]["irn_v"] for pt in pts["noise"][1])
    else:
        nom = res["nominal"]
        ad, ugb, irn = nom["ad"], nom["ugb_hz"], nom["irn_v"]
    return {"ad": ad / s["ad"] - 1, "ugb": ugb / (s["ugb_mhz"] * 1e6) - 1, "noise": 1 - irn / (s["noise_nv"] * 1e-9)}


@functools.lru_cache(maxsize=8)
def reference_for(tail_nominal_ua, spare_nominal_ua, root):
    """The sized reference of the nominal currents on the tables under root, sized once a process (the retries
    at other margins and powers ask for it again)."""
    return bias.size_reference(tail_nominal_ua * 1e-6, spare_nominal_ua * 1e-6, Path(root))


def _size(s, root=tables.ROOT, least_power=False, limits_path=None, sets=None, envs=None):
    """Size a checked specification at its margins as given. Returns a result dict: the design, its record, the
    figures predicted at the nominal set, and in robust mode (limits_path) the figures at every judged point, the
    reruns and the worst-corner UGB with the tail halved. In robust mode the design carries the capacitance that its
    floorplan draws (drawn_wiring), and Ad, UGB and the noise are held at the crossings of s["crossings_path"]
    too, where its rows judge them and the tables reach them ("unpredicted" names the others). Raises Refused
    naming the binding constraint. `sets`: a dict {(corner, temp_c): TableSet} kept by the caller, so that many
    specifications load the tables once."""
    from tensyn import spec as specmod
    tg = specmod.targets(s)
    envs = {} if envs is None else envs
    sets = {} if sets is None else sets

    ref = reference_for(s["tail_nominal_ua"], s["spare_nominal_ua"], str(root)) if s["bias"] else None

    def env_of(corner, temp_c, sheet="typ", vdd_v=None):
        key = (corner, temp_c) if sheet == "typ" and vdd_v in (None, s["vdd_v"]) else (corner, temp_c, sheet, vdd_v)
        if key not in envs:
            if (corner, temp_c) not in sets:
                sets[(corner, temp_c)] = tables.load(corner, temp_c, root)
            envs[key] = Env(sets[(corner, temp_c)], s if len(key) == 2 else {**s, "vdd_v": vdd_v})
            envs[key].sheet = sheet
            envs[key].reference = ref
        return envs[key]

    env0 = env_of(s["corner"], s["temp_c"])
    rows = judged_points(limits_path) if limits_path else None
    judge = rows
    if rows is not None and s.get("crossings_path"):
        judge = dict(rows)
        for key, (lim, pts) in crossing_points(s["crossings_path"]).items():
            judge[key] = (stricter(rows[key][0], lim), rows[key][1] + [pt for pt in pts if pt not in rows[key][1]])
    area_max = tg["area_um2"]
    if rows and "area" in rows and "max" in rows["area"][0]:
        lim = rows["area"][0]["max"] * (1 - s["margins"]["area"])
        area_max = lim if area_max is None else min(area_max, lim)
    accept = finisher(env0, s, area_max)
    reruns = []
    for attempt in range(ROBUST_RERUNS + 1):
        i_max = tail_current_max(s, env0)
        if i_max <= 0:
            raise Refused("power", f"power_uw = {s['power_uw']:g} leaves no current for the stage")
        try:
            if least_power:
                i_tail, d = least_current(env0, tg, i_max, accept)
            else:
                i_tail, d = i_max, size_at(env0, tg, i_max, accept)
        except Refused as err:
            if err.binding in ("gain", "ugb"):
                beyond(env0, s, i_max)
            raise
        if rows is not None and d.get("bias"):
            d = drawn_wiring(d)
        nominal = predict(env0, d)
        if rows is None:
            break
        at, short, unpredicted = {}, {}, {}
        noise_pts = set(judge["noise"][1])
        for key, (lim, pts) in judge.items():
            if key == "area":
                continue
            for pt in pts:
                if pt in at:
                    continue
                # a crossing that the tables do not reach (a supply past their VDS axis, a device pushed
                # under 50 mV of VDS) is left to the crossings' sign-off and named in the record
                try:
                    at[pt] = predict(env_of(*pt), d, noise=pt in noise_pts)
                except (tables.Uncharacterised, Refused) as err:
                    if len(pt) == 2 or (isinstance(err, Refused) and err.binding != "tables"):
                        raise
                    unpredicted[pt] = str(err)
        m = s["margins"]

        def worst(key, fig, pick):
            vals = [(at[pt][fig], pt) for pt in judge[key][1] if pt in at]
            return pick(vals)
        ad_w, ad_pt = worst("ad", "ad", min)
        ugb_w, ugb_pt = worst("ugb", "ugb_hz", min)
        irn_w, irn_pt = worst("noise", "irn_v", max)
        need_ad = judge["ad"][0]["min"] * (1 + m["ad"])
        need_ugb = judge["ugb"][0]["min"] * 1e6 * (1 + m["ugb"])
        need_irn = judge["noise"][0]["max"] * 1e-9 * (1 - m["noise"])
        if ad_w < need_ad * (1 - 1e-3):
            short["ad"] = (ad_w, need_ad, ad_pt)
        if ugb_w < need_ugb * (1 - 1e-3):
            short["ugb"] = (ugb_w, need_ugb, ugb_pt)
        if irn_w > need_irn * (1 + 1e-3):
            short["noise"] = (irn_w, need_irn, irn_pt)
        p_w, p_pt = worst("power", "power_w", max)
        if p_w > rows["power"][0]["max"] * 1e-6:
            raise Refused("power", f"predicted power {p_w * 1e6:.4g} uW at {where(p_pt)} over the row's "
                                   f"{rows['power'][0]['max']:g} uW")
        reruns.append({"attempt": attempt, "i_tail_ua": i_tail * 1e6, "ad_worst": ad_w, "ugb_worst_mhz": ugb_w / 1e6,
                       "irn_worst_nv": irn_w * 1e9,
                       "short": ", ".join(f"{k} at {where(v[2])}" for k, v in short.items()) or "none"})
        if not short:
            break
        if attempt == ROBUST_RERUNS:
            raise Refused("robust", f"after {ROBUST_RERUNS} reruns still short: " + "; ".join(
                f"{k} {v[0]:.4g} against {v[1]:.4g} at {where(v[2])}" for k, v in short.items()))
        if "ad" in short:
            tg["ad"] *= short["ad"][1] / short["ad"][0]
        if "ugb" in short:
            tg["ugb_hz"] *= short["ugb"][1] / short["ugb"][0]
        if "noise" in short:
            tg["irn_v"] *= short["noise"][1] / short["noise"][0]
    res = {"design": d, "record": record(d), "nominal": nominal, "targets": tg, "reruns": reruns,
           "i_tail": i_tail, "sets": sorted({key[:2] for key in envs}), "reference": env0.reference}
    if s["bias"]:
        nom = s["tail_nominal_ua"] * 1e-6
        # the tail's nominal is the centre of the reference's spread of the tail (15 points,
        # flat and card): its fingers times a finger's current there; the least-power tail at the nominal set
        # lies under it
        held = d["nf_t"] * reference_tail_unit(env0.reference)
        what = "the reference's centre tail"
        if abs(held / nom - 1) > TAIL_NOMINAL_TOL:
            raise Refused("tail nominal", f"{what} is {held * 1e6:.4g} uA, more than 5% from "
                                          f"tail_nominal_ua = {s['tail_nominal_ua']:g} in the specification; "
                                          f"write tail_nominal_ua = {held * 1e6:.3g} there if that is the intent")
    if rows is not None:
        res["at"] = at
        res["rows"] = {key: (lim, [pt for pt in pts if pt in at]) for key, (lim, pts) in judge.items()}
        res["unpredicted"] = unpredicted
        if "tail" in rows and s["bias"]:
            nom = s["tail_nominal_ua"] * 1e-6
            errs = [(100 * (at[pt]["i_tail"] / nom - 1), pt) for pt in rows["tail"][1]]
            lo, hi = min(errs), max(errs)
            res["tail_error_pct"] = (lo, hi)
            lim = rows["tail"][0]
            if lo[0] < lim.get("min", -1e9) or hi[0] > lim.get("max", 1e9):
                raise Refused("tail", f"predicted tail error {lo[0]:.3g}% to {hi[0]:.3g}% over the judged points, "
                                      f"outside {lim}")
        halved = [(predict(env_of(*pt), d, tail_ratio=0.5, noise=False)["ugb_hz"], pt) for pt in rows["ugb"][1]]
        res["halved_ugb"] = min(halved)
    return res
