"""The reference of ota5t, predicted from the gm/ID tables (no ngspice) and sized over the 15 points.

The circuit: a beta-multiplier core (M9 diode, M10 K times wider over R1, the lvt PMOS mirror M11/M12) and a
self-biased VGS/R branch (M15 senses VGS across R2, M14 follows, the lvt PMOS mirror M16/M17), their PMOS
outputs M13 and M18 summed into the NMOS diode M6 (nb), which the tail M5 and the spare sinks M7, M8 mirror.
Start-up of the core: the sense node sn is pulled up by M22 (lvt, gate pv, so only once the VGS/R loop runs)
and down by M20 (gate n1, so only once the core runs); while sn is high, M19 injects from p1 to n1. The VGS/R
loop starts through the diode M21 (pv to xv). Running, M19 and M21 are off and not counted; M22's current is
a bias branch (`i_sense`).
Every MOS finger is 2 um wide (the tables' finger); a device of nf fingers carries nf times a finger. That holds
at tt; at the other corners the kit shifts VT by a factor of the device's total W (delvto of the nfet's
subcircuit), which one finger's table cannot hold: against ngspice the core reads up to 5.5% off and a spare
finger 4.5% (sf and fs), the sum and the tail under 2%.

The prediction at one table set (`predict`), every current solved on its own VDS:
  - VGS/R: I_v in M14, R2 and M16; V(yv) = I_v R2; V(pv) = VDD - VSG16; V(xv) = V(yv) + VGS14 at VSB = V(yv);
    M17 copies M16 at VSD = VDD - V(xv) into M15, and the loop closes where VGS15 (that current, VDS = V(xv),
    VSB 0) = I_v R2;
  - core: I_c in M10, R1 and M11; V(n1) = VGS9 at M12's copy (VSD = VDD - V(n1)); the loop closes where
    VGS10 (I_c / K a finger, VSB = I_c R1) + I_c R1 = V(n1);
  - sum: M13 and M18 at VSD = VDD - V(nb) into M6, V(nb) = VGS6 at the sum; tail and spares at VGS = V(nb)
    and their own VDS.
Each loop is bracketed on log current and narrowed a fixed number of times (no time limit); every lookup
refuses what the tables do not hold, and the refusal propagates. M14's source sits at V(yv), which reaches
0.65 V at -40 C; the tables' VSB axis runs to 0.75 V for it, and VSB_STEP_MAX_V = 0 leaves no step past the
axis (`m14_vsb_past_axis` stays 0; a VSB past 0.75 V is refused).
The resistor: the set's rsh and rhead (flat in temperature, as ngspice simulates the kit's model), or that
times the card's body factor card_factor(T) (`card=True`, as silicon follows the card).

`size_reference` keeps the topology and every ratio of HAND and chooses R2, R1 and the finger counts of M6
and M5: for each M6 finger count, R2 puts the centre of the union of the flat and card 15-point spreads of a
unit finger (M7 at its VDS) at the spare nominal, R1 keeps the core's share of the sum at CORE_SHARE (tt 27 C
flat), and M5 takes the finger count whose tail is nearest its nominal; the count with the smaller worse case
(flat or card) is the design.
"""
import functools
import math
import re
import sys
from pathlib import Path

import numpy as np

from tensyn import design, tables

VDD_V = 1.8
FINGER_W_UM = 2.0
NFET, PFET_LVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"
RES = "sky130_fd_pr__res_xhigh_po_0p35"
TAIL_VDS_V = 0.34            # the stage's tail node (designs/ota5t/design.toml predicted vs_v)
SPARE_VDS_V = 0.9            # the spare outputs' compliance in the benches
SAT_MARGIN_V = 0.05          # VDS >= VDSAT + 50 mV, as the stage holds
CORE_SHARE = 0.07            # the core's output over the sum, at tt 27 C flat
SENSE_PULL_MIN = 2.0         # M20 at V(n1) and VDS 50 mV over M22's current: sn under 50 mV once the core runs
SENSE_LIFT_MIN = 100.0       # M22 over M20's leakage at VGS 0, sn at VDD/2: sn high while the core is dead
INJECT_SHARE_MAX = 0.01      # M19's current once the core runs, over the core's
SENSE_NF_MAX = 16
SEG_MIN_UM = 0.51            # the drawable resistor segment (tensyn/design.py)
SEG_MAX_UM = 9.0             # the longest segment drawn
SEG_GRID_UM = 0.01
VSB_STEP_MAX_V = 0.0         # M14's body-effect step past the tables' VSB axis: none (the axis reaches 0.75 V)
NARROW_STEPS = 7             # bracket narrowings (each to 1/(NARROW_POINTS - 1) of the bracket)
NARROW_POINTS = 17
BRACKET_SPAN = 20.0          # a loop is bracketed from its top / BRACKET_SPAN (above the lvt diodes' 125 C leakage)
CORE_DROP_MAX_V = 0.3        # to its top: 0.3 V on R1 for the core, the last VSB that M14 may take for the VGS/R
POINTS = tuple((c, t) for c in tables.CORNERS for t in tables.TEMPS_C)

ROLES = ("core_diode", "core_wide", "core_res", "core_pdiode", "core_pmirror", "core_out",
         "vgsr_follower", "vgsr_sense", "vgsr_res", "vgsr_pdiode", "vgsr_pmirror", "vgsr_out",
         "startup_inject", "startup_sense_n", "startup_sense_p", "startup_vgsr", "bias_diode", "tail", "spare_a",
         "spare_b")
# role: (model, pins) of the topology; a resistor's pins are p n b
TOPOLOGY = {
    "core_diode": (NFET, ("n1", "n1", "vss", "vss")),
    "core_wide": (NFET, ("p1", "n1", "rs", "vss")),
    "core_res": (RES, ("rs", "vss", "vss")),
    "core_pdiode": (PFET_LVT, ("p1", "p1", "vdd_bias", "vdd_bias")),
    "core_pmirror": (PFET_LVT, ("n1", "p1", "vdd_bias", "vdd_bias")),
    "core_out": (PFET_LVT, ("nb", "p1", "vdd_bias", "vdd_bias")),
    "vgsr_follower": (NFET, ("pv", "xv", "yv", "vss")),
    "vgsr_sense": (NFET, ("xv", "yv", "vss", "vss")),
    "vgsr_res": (RES, ("yv", "vss", "vss")),
    "vgsr_pdiode": (PFET_LVT, ("pv", "pv", "vdd_bias", "vdd_bias")),
    "vgsr_pmirror": (PFET_LVT, ("xv", "pv", "vdd_bias", "vdd_bias")),
    "vgsr_out": (PFET_LVT, ("nb", "pv", "vdd_bias", "vdd_bias")),
    "startup_inject": (NFET, ("p1", "sn", "n1", "vss")),
    "startup_sense_n": (NFET, ("sn", "n1", "vss", "vss")),
    "startup_sense_p": (PFET_LVT, ("sn", "pv", "vdd_bias", "vdd_bias")),
    "startup_vgsr": (NFET, ("pv", "pv", "xv", "vss")),
    "bias_diode": (NFET, ("nb", "nb", "vss", "vss")),
    "tail": (NFET, ("tail", "nb", "vss", "vss")),
    "spare_a": (NFET, ("ispare_a", "nb", "vss", "vss")),
    "spare_b": (NFET, ("ispare_b", "nb", "vss", "vss")),
}
STARTUP = ("startup_inject", "startup_sense_n", "startup_sense_p", "startup_vgsr")


class BiasError(ValueError):
    """A device list that is not the reference's topology, or a solve that did not close."""


def _mos(name, role, l_um, nf):
    model, (d, g, s, b) = TOPOLOGY[role]
    return {"name": name, "role": role, "model": model, "l_um": float(l_um), "nf": int(nf),
            "pins": {"d": d, "g": g, "s": s, "b": b}}


def _res(name, role, l_um, segments):
    model, (p, n, b) = TOPOLOGY[role]
    return {"name": name, "role": role, "model": model, "w_um": design.RES_WIDTH_UM[model], "l_um": float(l_um),
            "segments": int(segments), "pins": {"p": p, "n": n, "b": b}}


# The present hand values (tests/cases/reference.spice draws the same circuit).
HAND = [
    _mos("M9", "core_diode", 1.0, 1), _mos("M10", "core_wide", 1.0, 4), _res("R1", "core_res", 7.8, 1),
    _mos("M11", "core_pdiode", 2.0, 4), _mos("M12", "core_pmirror", 2.0, 4), _mos("M13", "core_out", 2.0, 1),
    _mos("M14", "vgsr_follower", 2.0, 4), _mos("M15", "vgsr_sense", 2.0, 8), _res("R2", "vgsr_res", 9.5, 4),
    _mos("M16", "vgsr_pdiode", 2.0, 1), _mos("M17", "vgsr_pmirror", 2.0, 1), _mos("M18", "vgsr_out", 2.0, 2),
    _mos("M19", "startup_inject", 1.0, 1), _mos("M20", "startup_sense_n", 1.0, 4),
    _mos("M21", "startup_vgsr", 2.0, 1), _mos("M22", "startup_sense_p", 4.0, 1),
    _mos("M6", "bias_diode", 2.0, 2), _mos("M5", "tail", 2.0, 8), _mos("M7", "spare_a", 2.0, 1),
    _mos("M8", "spare_b", 2.0, 1),
]


# ---------------------------------------------------------------- the device list

def by_role(devices):
    """{role: device} of a device list in the design record's form, checked: every role once, the record's
    rules (tensyn/design.py), and the topology's model and pins for each role."""
    rec = {"cell": {"name": "reference", "ports": ["vdd_bias", "vss", "nb"], "finger_w_um": FINGER_W_UM},
           "device": list(devices)}
    try:
        design.check(rec, "reference")
    except design.DesignError as err:
        raise BiasError(str(err)) from None
    out = {}
    for dev in devices:
        role = dev.get("role")
        if role not in TOPOLOGY:
            raise BiasError(f"reference: {dev.get('name', '?')} has role {role!r}, not one of the reference's")
        if role in out:
            raise BiasError(f"reference: role {role} twice ({out[role]['name']} and {dev['name']})")
        model, pins = TOPOLOGY[role]
        if dev["model"] != model:
            raise BiasError(f"reference: {dev['name']} ({role}) is {dev['model']}, the topology has {model}")
        have = tuple(dev["pins"][k] for k in (("p", "n", "b") if model == RES else design.MOS_PINS))
        if have != pins:
            raise BiasError(f"reference: {dev['name']} ({role}) pins {have}, the topology has {pins}")
        out[role] = dev
    missing = [r for r in ROLES if r not in out]
    if missing:
        raise BiasError(f"reference: no device with role {', '.join(missing)}")
    return out


SHEETS = ("typ", "low", "high")
SHEET_PARAMS = ("sw_sky130_fd_pr__res_xhigh_po_rs", "sw_poly_head_res")


def _corner_value(text, name, path):
    m = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}",
                  text, re.M)
    if m is None:
        raise BiasError(f"{path}: no line '.param {name} = {{A+corner_factor*B}}' to read")
    return float(m[1]) + float(m[2])


@functools.lru_cache(maxsize=None)
def sheet_factors(sheet="typ", folder=None):
    """(body, head): res_xhigh_po's sheet and head resistance at the kit's resistor corner over typical, read from
    parameters_res_{nom,low,high}.spice beside the kit's combined library (corner_factor 1)."""
    if sheet not in SHEETS:
        raise BiasError(f"resistor corner {sheet!r} is not one of {', '.join(SHEETS)}")
    if sheet == "typ":
        return 1.0, 1.0
    if folder is None:
        from tensyn import ngspice
        folder = ngspice.kit_library().parent / "continuous"
    values = {}
    for name in ("nom", sheet):
        path = Path(folder) / f"parameters_res_{name}.spice"
        try:
            text = path.read_text()
        except OSError as err:
            raise BiasError(f"{path}: the kit's resistor corner cannot be read ({err.strerror})") from None
        values[name] = [_corner_value(text, key, path) for key in SHEET_PARAMS]
    return tuple(float(c / n) for c, n in zip(values[sheet], values["nom"]))


def res_ohm(ts, dev, temp_c, card, sheet="typ"):
    """A resistor device's ohms at a set: segments x (rsh l / w + 2 rhead), times card_factor(T) with card; body
    and heads scaled to the resistor's corner `sheet`."""
    res = ts.resistor(dev["w_um"])
    body, head = sheet_factors(sheet)
    rsh, rhead = res[0] * body, res[1] * head
    r = int(dev["segments"]) * (rsh * float(dev["l_um"]) / float(dev["w_um"]) + 2 * rhead)
    if r <= 0:
        raise BiasError(f"{dev['name']}: {r:.4g} ohm is not a resistance")
    return r * res.card_factor(temp_c) if card else r


# The schematic's instance parameters of a MOS finger group, as xschem writes them (designs/ota5t/ota5t.spice).
MOS_PARAMS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'"
              "\n+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")
PORTS = ("vdd_bias", "vss", "nb", "tail", "ispare_a", "ispare_b")
# 0 V ammeters in series, for a bench: role -> (pin, source name); each reads positive into its device
AMMETERS = {"core_diode": ("s", "Vic"), "vgsr_follower": ("d", "Viv"), "bias_diode": ("s", "Vis")}


def netlist(devices, name="reference", ammeters=True):
    """The SPICE subcircuit of a device list: `.subckt name vdd_bias vss nb tail ispare_a ispare_b`, a MOS as one
    instance of nf fingers (W = 2 nf), a resistor as its segments in series (tensyn.design.elements), and with
    ammeters the 0 V sources of AMMETERS in series (Vic the core in M9, Viv the VGS/R branch in M14, Vis the
    sum in M6)."""
    d = by_role(devices)
    role_of = {dev["name"]: role for role, dev in d.items()}
    rec = {"cell": {"name": name, "ports": list(PORTS), "finger_w_um": FINGER_W_UM}, "device": list(devices)}
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for el in design.elements(rec):
        pins = dict(el["pins"])
        meter = AMMETERS.get(role_of[el["device"]]) if ammeters else None
        if meter:
            pin, vname = meter
            net = f"{pin}{el['name'][1:].lower()}"
            lines.append(f"{vname} {net} {pins[pin]} 0" if pin == "s" else f"{vname} {pins[pin]} {net} 0")
            pins[pin] = net
        prm = el["params"]
        if el["model"] in design.RES_MODELS:
            lines.append(f"X{el['name']} {pins['p']} {pins['n']} {pins['b']} {el['model']} L={prm['L']:g} mult=1 m=1")
        else:
            lines.append(f"X{el['name']} {pins['d']} {pins['g']} {pins['s']} {pins['b']} {el['model']} "
                         f"L={prm['L']:g} W={prm['W']:g} nf={prm['nf']} {MOS_PARAMS}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- lookups

def narrow_v(residual, lo_v, hi_v, shape, what):
    """Per point, the voltage between lo_v and hi_v where residual(v) rises through zero (v of shape
    shape + (NARROW_POINTS,)): the cell where the sign changes is kept, NARROW_STEPS times. A residual of one
    sign over the whole bracket is refused."""
    lo = np.full(shape, float(lo_v))
    hi = np.full(shape, float(hi_v))
    t = np.linspace(0.0, 1.0, NARROW_POINTS)
    for step in range(NARROW_STEPS):
        v = lo[..., None] + (hi - lo)[..., None] * t
        r = residual(v)
        if step == 0 and not (np.all(r[..., 0] < 0) and np.all(r[..., -1] > 0)):
            raise tables.Uncharacterised(f"{what}: the current asked is not reached between {lo_v:g} and "
                                         f"{hi_v:g} V on the swept axes")
        r[..., 0], r[..., -1] = np.minimum(r[..., 0], -0.0), np.maximum(r[..., -1], 0.0)
        k = np.argmax(r >= 0, axis=-1)[..., None]
        lo, hi = np.take_along_axis(v, k - 1, -1)[..., 0], np.take_along_axis(v, k, -1)[..., 0]
    return 0.5 * (lo + hi)


def diode_vgs(dt, l_um, nf, current, shape=(), hi_v=None):
    """VGS (V) of a diode-connected device of nf fingers (VDS = VGS) that carries `current`: an array (A) of
    `shape`, or a function of the diode's own voltage (as M9 takes M12's copy at VSD = VDD - V(n1)), called with
    voltages of shape + (NARROW_POINTS,). Bracketed from the least VDS of the tables up to hi_v (default the
    top of the VGS axis; a copying PMOS keeps the least VSD of its axis)."""
    hi = float(dt.vgs_v[-1]) if hi_v is None else float(hi_v)
    if not callable(current):
        fixed = np.asarray(current, float)
        shape = fixed.shape

        def current(v):
            return fixed[..., None]

    def residual(v):
        return np.log(nf * dt.at(l_um, v, v, 0.0)["id_a"]) - np.log(current(v))
    return narrow_v(residual, float(dt.vds_v[0]), hi, shape, f"{dt.name} diode of {nf} finger(s) at L = {l_um:g} um")


def follower_vgs(dt, l_um, i_finger, vds, vsb):
    """VGS (V) of M14 at VSB = V(yv); past the VSB axis, the axis end's VGS plus gmb/gm times the VSB past it
    (at most VSB_STEP_MAX_V). Returns (vgs, vsb past the axis)."""
    top = float(dt.vsb_v[-1])
    vsb = np.asarray(vsb, float)
    past = np.maximum(vsb - top, 0.0)
    if np.max(past) > VSB_STEP_MAX_V + tables.AXIS_TOL_V:
        raise tables.Uncharacterised(
            f"{dt.name} (M14) VSB = {float(np.max(vsb)):.4g} V is more than {VSB_STEP_MAX_V:g} V past the swept "
            f"VSB axis ({dt.vsb_v[0]:g} to {top:g} V); nearest characterised VSB = {top:g} V")
    held = np.minimum(vsb, top)
    v = dt.vgs_for_id(l_um, i_finger, vds, held)
    if np.any(past > 0):
        q = dt.at(l_um, v, vds, held)
        v = v + q["gmb_s"] / q["gm_s"] * past
    return v, past


def narrow(residual, lo, hi, what):
    """The root of residual(x) (rising through zero) between lo and hi (A), on log x: the bracket is cut into
    NARROW_POINTS - 1 cells and the cell where the sign changes is kept, NARROW_STEPS times.

    The first cut is read node by node when the tables refuse one of its nodes (a loop's top can ask a device
    past an axis that its operating point does not reach): the refused nodes are left out, and the root must
    lie between two nodes the tables hold, the lower below zero and the upper at or above it, with every held
    node below the lower one below zero too. Otherwise the first refusal is raised, or BiasError when every
    node was held and none changes sign."""
    x = np.linspace(math.log(lo), math.log(hi), NARROW_POINTS)
    try:
        r = np.asarray(residual(np.exp(x)), float)
        held = np.ones(x.size, bool)
    except tables.Uncharacterised:
        r, held, first = np.full(x.size, np.nan), np.zeros(x.size, bool), None
        for i in range(x.size):
            try:
                r[i] = float(np.ravel(residual(np.exp(x[i:i + 1])))[0])
                held[i] = True
            except tables.Uncharacterised as err:
                first = first or err
    cells = [i for i in range(1, x.size) if held[i - 1] and held[i] and r[i - 1] < 0 <= r[i]
             and np.all(r[:i][held[:i]] < 0)]
    if not cells:
        if not held.all():
            raise tables.Uncharacterised(f"{what}: no operating point on the tables between {lo:.3g} and {hi:.3g} A "
                                         f"({int((~held).sum())} of {x.size} nodes refused, the first: {first})")
        raise BiasError(f"{what}: no operating point between {lo:.3g} and {hi:.3g} A (residual {r[0]:.3g} to "
                        f"{r[-1]:.3g} V)")
    a, b = x[cells[0] - 1], x[cells[0]]
    for _ in range(NARROW_STEPS - 1):
        x = np.linspace(a, b, NARROW_POINTS)
        r = residual(np.exp(x))
        r[0], r[-1] = min(r[0], -0.0), max(r[-1], 0.0)
        k = int(np.argmax(r >= 0))           # first node at or above zero; k >= 1
        a, b = x[k - 1], x[k]
    return math.exp(0.5 * (a + b))


# ---------------------------------------------------------------- one table set

def predict(devices, ts, temp_c, card=False, tail_vds_v=TAIL_VDS_V, spare_vds_v=SPARE_VDS_V, vdd_v=VDD_V,
            sheet="typ"):
    """Currents (A), node voltages (V) and each MOS's VDS - VDSAT headroom (V) of the reference at one set.

    Keys: i_core (M9), i_core_out (M13), i_vgsr (M14), i_vgsr_out (M18), i_sum (M6), i_tail (M5), i_spare
    (M7; M8 reads alike), v_n1 v_p1 v_rs v_pv v_xv v_yv v_nb, r1_ohm r2_ohm, headroom {name: V} (the start-up
    devices left out), sat_worst (V) and sat_worst_at, m14_vsb_past_axis (V), v_startup_vgsr (V(pv) - V(xv)
    across M21), and the core's start-up: i_sense (M22 with sn at the tables' least VDS), sense_pull (M20's
    current there at VGS = V(n1), over i_sense), sense_lift (M22 over M20's leakage at VGS 0, both with sn at
    VDD/2: the dead core), i_inject_max (M19 at VGS 0, VDS = V(p1) - V(n1), VSB = V(n1) held on the axis: a
    bound, since sn sits below n1) and inject_share (that over i_core).

    vdd_v is vdd_bias; sheet is the resistor's corner ("typ", "low", "high"), as the kit's corner files move
    res_xhigh_po's body and heads (sheet_factors).
    """
    if abs(float(temp_c) - float(ts.temp_c)) > 1e-9:
        raise BiasError(f"temperature {temp_c} C is not the set's ({ts.corner} {ts.temp_c} C)")
    d = by_role(devices)
    n, p = ts.device(NFET), ts.device(PFET_LVT)

    def L(role):
        return float(d[role]["l_um"])

    def nf(role):
        return int(d[role]["nf"])

    r1 = res_ohm(ts, d["core_res"], temp_c, card, sheet)
    r2 = res_ohm(ts, d["vgsr_res"], temp_c, card, sheet)

    # VGS/R loop, on I_v
    def vgsr(i_v):
        vyv = i_v * r2
        vsg16 = diode_vgs(p, L("vgsr_pdiode"), nf("vgsr_pdiode"), i_v)
        vpv = vdd_v - vsg16
        vgs14, past = follower_vgs(n, L("vgsr_follower"), i_v / nf("vgsr_follower"), vpv - vyv, vyv)
        vxv = vyv + vgs14
        i17 = nf("vgsr_pmirror") * p.at(L("vgsr_pmirror"), vsg16, vdd_v - vxv, 0.0)["id_a"]
        vgs15 = n.vgs_for_id(L("vgsr_sense"), i17 / nf("vgsr_sense"), vxv, 0.0)
        return {"res": vyv - vgs15, "v_yv": vyv, "vsg16": vsg16, "v_pv": vpv, "vgs14": vgs14, "past": past,
                "v_xv": vxv, "i17": i17}

    vsb_max = float(n.vsb_v[-1]) + VSB_STEP_MAX_V
    i_v = narrow(lambda x: vgsr(x)["res"], vsb_max / r2 / BRACKET_SPAN, vsb_max / r2, "VGS/R loop")
    g = {k: float(np.ravel(v)[0]) for k, v in vgsr(np.array([i_v])).items()}

    # core loop, on I_c (M10 and M11)
    def core(i_c):
        vsg11 = diode_vgs(p, L("core_pdiode"), nf("core_pdiode"), i_c)

        def copy12(v):                 # M12 copies M11 at VSD = VDD - V(n1)
            return nf("core_pmirror") * p.at(L("core_pmirror"), vsg11[..., None], vdd_v - v, 0.0)["id_a"]
        vn1 = diode_vgs(n, L("core_diode"), nf("core_diode"), copy12, i_c.shape, vdd_v - p.vds_v[0])
        i12 = nf("core_pmirror") * p.at(L("core_pmirror"), vsg11, vdd_v - vn1, 0.0)["id_a"]
        vrs = i_c * r1
        vp1 = vdd_v - vsg11
        vgs10 = n.vgs_for_id(L("core_wide"), i_c / nf("core_wide"), vp1 - vrs, vrs)
        return {"res": vgs10 + vrs - vn1, "vsg11": vsg11, "v_n1": vn1, "i12": i12, "v_rs": vrs, "v_p1": vp1,
                "vgs10": vgs10}

    i_c = narrow(lambda x: core(x)["res"], CORE_DROP_MAX_V / r1 / BRACKET_SPAN, CORE_DROP_MAX_V / r1, "core loop")
    c = {k: float(np.ravel(v)[0]) for k, v in core(np.array([i_c])).items()}

    # the sum into M6
    def out_pmos(v):                   # M13 + M18 at VSD = VDD - V(nb)
        return (nf("core_out") * p.at(L("core_out"), c["vsg11"], vdd_v - v, 0.0)["id_a"]
                + nf("vgsr_out") * p.at(L("vgsr_out"), g["vsg16"], vdd_v - v, 0.0)["id_a"])
    vnb = float(diode_vgs(n, L("bias_diode"), nf("bias_diode"), out_pmos, (), vdd_v - p.vds_v[0]))
    i13 = nf("core_out") * float(p.at(L("core_out"), c["vsg11"], vdd_v - vnb, 0.0)["id_a"])
    i18 = nf("vgsr_out") * float(p.at(L("vgsr_out"), g["vsg16"], vdd_v - vnb, 0.0)["id_a"])
    i_tail = nf("tail") * float(n.at(L("tail"), vnb, tail_vds_v, 0.0)["id_a"])
    i_spare = nf("spare_a") * float(n.at(L("spare_a"), vnb, spare_vds_v, 0.0)["id_a"])

    # headroom: VDS - VDSAT of each MOS at its point (M14's VDSAT at the VSB it was read at)
    vyv_held = min(g["v_yv"], float(n.vsb_v[-1]))
    at = {  # role: (device, vgs, vds, vsb)
        "core_diode": (n, c["v_n1"], c["v_n1"], 0.0), "core_wide": (n, c["vgs10"], c["v_p1"] - c["v_rs"], c["v_rs"]),
        "core_pdiode": (p, c["vsg11"], c["vsg11"], 0.0), "core_pmirror": (p, c["vsg11"], vdd_v - c["v_n1"], 0.0),
        "core_out": (p, c["vsg11"], vdd_v - vnb, 0.0),
        "vgsr_follower": (n, None, g["v_pv"] - g["v_yv"], vyv_held),
        "vgsr_sense": (n, g["v_yv"], g["v_xv"], 0.0), "vgsr_pdiode": (p, g["vsg16"], g["vsg16"], 0.0),
        "vgsr_pmirror": (p, g["vsg16"], vdd_v - g["v_xv"], 0.0), "vgsr_out": (p, g["vsg16"], vdd_v - vnb, 0.0),
        "bias_diode": (n, vnb, vnb, 0.0), "tail": (n, vnb, tail_vds_v, 0.0), "spare_a": (n, vnb, spare_vds_v, 0.0),
        "spare_b": (n, vnb, spare_vds_v, 0.0)}
    headroom = {}
    for role, (dt, vgs, vds, vsb) in at.items():
        if vgs is None:                  # M14: at the held VSB, the VGS that carries I_v there
            vgs = float(dt.vgs_for_id(L(role), i_v / nf(role), vds, vsb))
        headroom[d[role]["name"]] = vds - float(dt.at(L(role), vgs, vds, vsb)["vdsat_v"])
    worst = min(headroom, key=lambda k: headroom[k])

    # start-up of the core, running and dead
    vsn = float(n.vds_v[0])
    i_sense = nf("startup_sense_p") * float(p.at(L("startup_sense_p"), g["vsg16"], vdd_v - vsn, 0.0)["id_a"])
    pull = nf("startup_sense_n") * float(n.at(L("startup_sense_n"), c["v_n1"], vsn, 0.0)["id_a"])
    vsb19 = min(c["v_n1"], float(n.vsb_v[-1]))
    leak = nf("startup_inject") * float(n.at(L("startup_inject"), 0.0, c["v_p1"] - c["v_n1"], vsb19)["id_a"])
    mid = vdd_v / 2
    lift = (nf("startup_sense_p") * float(p.at(L("startup_sense_p"), g["vsg16"], vdd_v - mid, 0.0)["id_a"])
            / (nf("startup_sense_n") * float(n.at(L("startup_sense_n"), 0.0, mid, 0.0)["id_a"])))
    return {"i_core": float(c["i12"]), "i_core_out": i13, "i_vgsr": i_v, "i_vgsr_out": i18, "i_sum": i13 + i18,
            "i_tail": i_tail, "i_spare": i_spare,
            "v_n1": c["v_n1"], "v_p1": c["v_p1"], "v_rs": c["v_rs"], "v_pv": g["v_pv"], "v_xv": g["v_xv"],
            "v_yv": g["v_yv"], "v_nb": vnb, "r1_ohm": r1, "r2_ohm": r2, "headroom": headroom,
            "sat_worst": headroom[worst], "sat_worst_at": worst, "m14_vsb_past_axis": g["past"],
            "v_startup_vgsr": g["v_pv"] - g["v_xv"], "i_sense": i_sense, "sense_pull": pull / i_sense,
            "sense_lift": lift, "i_inject_max": leak, "inject_share": leak / float(c["i12"])}


# ---------------------------------------------------------------- the 15 points

@functools.lru_cache(maxsize=None)
def _set(root, corner, temp_c):
    return tables.load(corner, temp_c, root)


def points(devices, card, root=tables.ROOT, tail_vds_v=TAIL_VDS_V, spare_vds_v=SPARE_VDS_V):
    """predict() at the 15 sets (corner x temperature), each with corner and temp_c added; a set not built,
    or any refusal, raises."""
    out = []
    for corner, temp in POINTS:
        r = predict(devices, _set(str(root), corner, temp), temp, card, tail_vds_v, spare_vds_v)
        r.update(corner=corner, temp_c=temp, card=bool(card))
        out.append(r)
    return out


def centre(values):
    """Middle of the spread of values: (least + greatest) / 2."""
    v = np.asarray(values, float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise BiasError("no finite values to centre")
    return 0.5 * (float(v.min()) + float(v.max()))


def worst(errors):
    """(index, value) of the error farthest from zero, with its sign (the first where two are as far)."""
    e = np.asarray(errors, float)
    if e.size == 0 or not np.all(np.isfinite(e)):
        raise BiasError("no finite errors to judge")
    k = int(np.argmax(np.abs(e)))
    return k, float(e[k])


# ---------------------------------------------------------------- sizing

def segments(total_um):
    """(segments, segment l_um) of a resistor of total_um: the fewest segments of at most SEG_MAX_UM, each on
    the SEG_GRID_UM grid and at least SEG_MIN_UM (drawable); a shorter resistor is refused."""
    if not (np.isfinite(total_um) and total_um > 0):
        raise BiasError(f"resistor length {total_um} um is not a length")
    n_seg = max(1, math.ceil(total_um / SEG_MAX_UM - 1e-9))
    l_um = round(total_um / n_seg / SEG_GRID_UM) * SEG_GRID_UM
    l_um = round(l_um, 2)
    if l_um < SEG_MIN_UM - 1e-9:
        raise BiasError(f"resistor segment {l_um:.2f} um is under the drawable {SEG_MIN_UM} um")
    return n_seg, l_um


def with_sizes(template, r1_um=None, r2_um=None, nf6=None, nf5=None, nf20=None):
    """A copy of a device list with R1's and R2's total lengths (um, drawn in segments) and the finger counts
    of M6, M5 and the sense pull-down M20 replaced where given."""
    out = []
    for dev in template:
        dev = {**dev, "pins": dict(dev["pins"])}
        if dev["role"] == "core_res" and r1_um is not None:
            dev["segments"], dev["l_um"] = segments(r1_um)
        if dev["role"] == "vgsr_res" and r2_um is not None:
            dev["segments"], dev["l_um"] = segments(r2_um)
        if dev["role"] == "bias_diode" and nf6 is not None:
            dev["nf"] = int(nf6)
        if dev["role"] == "tail" and nf5 is not None:
            dev["nf"] = int(nf5)
        if dev["role"] == "startup_sense_n" and nf20 is not None:
            dev["nf"] = int(nf20)
        out.append(dev)
    return out


def total_um(dev):
    return int(dev["segments"]) * float(dev["l_um"])


def _core_share(devices, root, tail_vds_v, spare_vds_v):
    r = predict(devices, _set(str(root), "tt", 27), 27, False, tail_vds_v, spare_vds_v)
    return r["i_core_out"] / r["i_sum"]


def tie_r1(devices, root=tables.ROOT, share=CORE_SHARE, tail_vds_v=TAIL_VDS_V, spare_vds_v=SPARE_VDS_V, steps=4):
    """R1's total length (um) that puts the core's output at `share` of the sum at tt 27 C flat: the core's
    current goes about as 1/R1, so R1 is scaled by the share over the target, `steps` times."""
    r1 = total_um(by_role(devices)["core_res"])
    for _ in range(steps):
        got = _core_share(with_sizes(devices, r1_um=r1), root, tail_vds_v, spare_vds_v)
        r1 *= got / share
    return r1


def evaluate(devices, spare_nominal_a, tail_nominal_a, root=tables.ROOT, tail_vds_v=TAIL_VDS_V,
             spare_vds_v=SPARE_VDS_V):
    """The 30 points (flat then card) of a device list and their figures against the nominals."""
    pts = points(devices, False, root, tail_vds_v, spare_vds_v) + points(devices, True, root, tail_vds_v,
                                                                         spare_vds_v)
    spare = np.array([r["i_spare"] for r in pts])
    tail = np.array([r["i_tail"] for r in pts])
    return {"points": pts, "spare_centre": centre(spare), "tail_centre": centre(tail),
            "spare_err": spare / spare_nominal_a - 1, "tail_err": tail / tail_nominal_a - 1,
            "sat_worst": min(r["sat_worst"] for r in pts)}


def sense_fingers(devices, pts):
    """M20's finger count: the least that gives SENSE_PULL_MIN at every point of pts (predicted with devices;
    its pull goes as its count), checked against SENSE_LIFT_MIN and INJECT_SHARE_MAX."""
    nf_now = int(by_role(devices)["startup_sense_n"]["nf"])
    pull = min(r["sense_pull"] for r in pts) / nf_now
    nf = max(1, math.ceil(SENSE_PULL_MIN / pull - 1e-9))
    if nf > SENSE_NF_MAX:
        raise BiasError(f"the sense pull-down M20 needs {nf} fingers (at most {SENSE_NF_MAX})")
    lift = min(r["sense_lift"] for r in pts) * nf_now / nf
    if lift < SENSE_LIFT_MIN:
        raise BiasError(f"M20 of {nf} fingers leaks {1 / lift:.3g} of M22's current with the core dead "
                        f"(at most {1 / SENSE_LIFT_MIN:g})")
    share = max(r["inject_share"] for r in pts)
    if share > INJECT_SHARE_MAX:
        raise BiasError(f"the injector M19 carries {100 * share:.3g}% of the core's current once it runs "
                        f"(at most {100 * INJECT_SHARE_MAX:g}%)")
    return nf


def pick(rows):
    """The row whose worse case |spare_err_worst| is least, of those with sat_worst >= SAT_MARGIN_V (the first
    where two are as small); none in saturation is refused."""
    ok = [r for r in rows if r["sat_worst"] >= SAT_MARGIN_V]
    if not ok:
        raise BiasError(f"no M6 finger count of {tuple(r.get('nf6') for r in rows)} keeps every MOS "
                        f"{SAT_MARGIN_V} V in saturation at the 30 points")
    return min(ok, key=lambda r: abs(r["spare_err_worst"]))


def _size_one(template, nf6, tail_nominal_a, spare_nominal_a, root, share, tail_vds_v, spare_vds_v, steps):
    """One M6 finger count: R2 (with R1 tied) centring the unit finger, then M5; its row for pick()."""
    devs = with_sizes(template, nf6=nf6)
    r2 = total_um(by_role(devs)["vgsr_res"]) * by_role(template)["bias_diode"]["nf"] / nf6
    for _ in range(steps):
        devs = with_sizes(devs, r2_um=r2)
        devs = with_sizes(devs, r1_um=tie_r1(devs, root, share, tail_vds_v, spare_vds_v))
        ev = evaluate(devs, spare_nominal_a, tail_nominal_a, root, tail_vds_v, spare_vds_v)
        r2 *= ev["spare_centre"] / spare_nominal_a     # the sum goes about as 1/R2
    devs = with_sizes(devs, r2_um=r2)
    devs = with_sizes(devs, r1_um=tie_r1(devs, root, share, tail_vds_v, spare_vds_v))
    # M5: the tail a finger at its VDS; the count that puts the tail's centre nearest its nominal
    ev = evaluate(with_sizes(devs, nf5=1), spare_nominal_a, tail_nominal_a, root, tail_vds_v, spare_vds_v)
    nf5 = max(1, int(round(tail_nominal_a / ev["tail_centre"])))
    devs = with_sizes(devs, nf5=nf5)
    ev = evaluate(devs, spare_nominal_a, tail_nominal_a, root, tail_vds_v, spare_vds_v)
    return {"nf6": nf6, "nf5": nf5, "devices": devs, "ev": ev, "spare_err_worst": worst(ev["spare_err"])[1],
            "tail_err_worst": worst(ev["tail_err"])[1], "sat_worst": ev["sat_worst"]}


def size_reference(tail_nominal_a, spare_nominal_a, root=tables.ROOT, template=None, share=CORE_SHARE,
                   tail_vds_v=TAIL_VDS_V, spare_vds_v=SPARE_VDS_V, nf6_counts=(1, 2, 3, 4), steps=5, log=None):
    """Size R2, R1, M6 and M5 of the reference (topology and ratios of `template`, HAND by default).

    For each M6 finger count: R2 (R1 tied to it by tie_r1) is scaled `steps` times so that the centre of the
    union of the flat and card spreads of a unit finger (the spare sink) sits at spare_nominal_a, then drawn;
    M5 takes the finger count whose tail centre is nearest tail_nominal_a. The count whose worse case (the
    largest |spare error| over the 30 points) is least, with every MOS in saturation (SAT_MARGIN_V), is kept.
    Returns {"devices", "points" (30: flat then card), "spare_err_worst", "tail_err_worst", "tried"}.
    """
    template = HAND if template is None else template
    by_role(template)
    if not (tail_nominal_a > 0 and spare_nominal_a > 0):
        raise BiasError("the nominals must be positive currents")
    say = log or (lambda m: None)
    for corner, temp in POINTS:                 # a set not built is refused here, not taken as a refused count
        _set(str(root), corner, temp)
    tried = []
    for nf6 in nf6_counts:
        try:
            row = _size_one(template, nf6, tail_nominal_a, spare_nominal_a, root, share, tail_vds_v, spare_vds_v,
                            steps)
        except (tables.Uncharacterised, BiasError) as err:      # this count is refused; the others are tried
            tried.append({"nf6": nf6, "refused": f"{type(err).__name__}: {err}"})
            say(f"nf6 = {nf6} refused: {err}")
            continue
        tried.append(row)
        devs = row["devices"]
        say(f"nf6 = {nf6} nf5 = {row['nf5']} r2_um = {total_um(by_role(devs)['vgsr_res']):.2f} "
            f"r1_um = {total_um(by_role(devs)['core_res']):.2f} spare_err_worst_pct = "
            f"{100 * row['spare_err_worst']:.2f} tail_err_worst_pct = {100 * row['tail_err_worst']:.2f} "
            f"sat_worst_v = {row['sat_worst']:.3f}")
    held = [t for t in tried if "refused" not in t]
    if not held:
        raise BiasError("every M6 finger count was refused: " + "; ".join(f"nf6 {t['nf6']}: {t['refused']}"
                                                                       for t in tried))
    best = pick(held)
    devs = with_sizes(best["devices"], nf20=sense_fingers(best["devices"], best["ev"]["points"]))
    ev = evaluate(devs, spare_nominal_a, tail_nominal_a, root, tail_vds_v, spare_vds_v)
    say(f"nf20 = {by_role(devs)['startup_sense_n']['nf']} sense_pull_least = "
        f"{min(r['sense_pull'] for r in ev['points']):.2f}")
    return {"devices": devs, "points": ev["points"], "spare_err_worst": best["spare_err_worst"],
            "tail_err_worst": best["tail_err_worst"], "nf6": best["nf6"], "nf5": best["nf5"],
            "tried": [{k: v for k, v in t.items() if k not in ("devices", "ev")} for t in tried]}


# ---------------------------------------------------------------- tensyn bias

def core_only(pts):
    """The pure beta multiplier beside: the core's current of each point mirrored so that the centre of its
    spread over pts sits at the nominal; returns the errors against the nominal (fractions) in the order of pts."""
    i = np.array([r["i_core"] for r in pts])
    return i / centre(i) - 1


def table(devices, tail_nominal_a, root=tables.ROOT, tail_vds_v=TAIL_VDS_V, spare_vds_v=SPARE_VDS_V):
    """Rows of the 15 points: tail error flat and card, core and VGS/R currents, the pure beta multiplier's
    errors (mirrored to the tail nominal at the centre of its flat and card spread), and the summary."""
    flat = points(devices, False, root, tail_vds_v, spare_vds_v)
    card = points(devices, True, root, tail_vds_v, spare_vds_v)
    bmr = core_only(flat + card)
    rows = []
    for k, (f, c) in enumerate(zip(flat, card)):
        rows.append({"point": f"{f['corner']}_{f['temp_c']}", "tail_flat_ua": f["i_tail"] * 1e6,
                     "tail_flat_err_pct": 100 * (f["i_tail"] / tail_nominal_a - 1), "tail_card_ua": c["i_tail"] * 1e6,
                     "tail_card_err_pct": 100 * (c["i_tail"] / tail_nominal_a - 1),
                     "core_flat_ua": f["i_core"] * 1e6, "vgsr_flat_ua": f["i_vgsr"] * 1e6,
                     "core_card_ua": c["i_core"] * 1e6, "vgsr_card_ua": c["i_vgsr"] * 1e6,
                     "core_share_flat_pct": 100 * f["i_core_out"] / f["i_sum"],
                     "bmr_flat_err_pct": 100 * bmr[k], "bmr_card_err_pct": 100 * bmr[len(flat) + k]})
    return rows, flat, card


COLUMNS = ("tail_flat_ua", "tail_flat_err_pct", "tail_card_ua", "tail_card_err_pct", "core_flat_ua", "vgsr_flat_ua",
           "core_card_ua", "vgsr_card_ua", "core_share_flat_pct", "bmr_flat_err_pct", "bmr_card_err_pct")


def main(argv):
    import argparse

    from tensyn import spec as spec_mod
    ap = argparse.ArgumentParser(prog="tensyn bias", description="the reference's 15 points from the tables: "
                                 "tail error flat and card, core and VGS/R currents, the pure beta multiplier beside")
    ap.add_argument("spec", help="spec.toml with tail_nominal_ua and spare_nominal_ua")
    ap.add_argument("--hand", action="store_true", help="the present hand values, not the sized reference")
    ap.add_argument("--root", default=str(tables.ROOT))
    ap.add_argument("--tail-vds-v", type=float, default=TAIL_VDS_V)
    args = ap.parse_args(argv)
    try:
        s = spec_mod.load(args.spec)
        if not s.get("bias"):
            raise BiasError(f"{args.spec}: no tail_nominal_ua and spare_nominal_ua")
        tail_nom, spare_nom = s["tail_nominal_ua"] * 1e-6, s["spare_nominal_ua"] * 1e-6
        if args.hand:
            devs, what = HAND, "hand values (tensyn/bias.py HAND)"
        else:
            sized = size_reference(tail_nom, spare_nom, args.root, tail_vds_v=args.tail_vds_v,
                                   log=lambda m: print("# tried " + m))
            devs, what = sized["devices"], "sized by size_reference"
        rows, flat, card = table(devs, tail_nom, args.root, args.tail_vds_v)
    except (spec_mod.SpecError, BiasError, tables.Uncharacterised) as err:
        print(f"tensyn bias: {err}", file=sys.stderr)
        return 2
    d = by_role(devs)
    print(f"# reference of ota5t, {what}; tables {args.root}, tail VDS {args.tail_vds_v:g} V, spares "
          f"{SPARE_VDS_V:g} V; tail_nominal_ua {s['tail_nominal_ua']:g} from {args.spec}")
    print(f"# R1 {d['core_res']['segments']} x {d['core_res']['l_um']:.2f} um, R2 {d['vgsr_res']['segments']} x "
          f"{d['vgsr_res']['l_um']:.2f} um, M6 nf {d['bias_diode']['nf']}, M5 nf {d['tail']['nf']}; flat: the "
          f"resistor as ngspice simulates it; card: times the card's body factor; bmr: the core alone")
    print(f"{'point':8s} " + " ".join(f"{c:>19s}" for c in COLUMNS))
    for r in rows:
        print(f"{r['point']:8s} " + " ".join(f"{r[c]:19.3f}" for c in COLUMNS))
    for col in ("tail_flat_err_pct", "tail_card_err_pct", "bmr_flat_err_pct", "bmr_card_err_pct"):
        k, v = worst([r[col] for r in rows])
        print(f"# {col}_worst at {rows[k]['point'].replace('_', ' ')} C")
        print(f"{col}_worst = {v:.3f}")
    both = [r[c] for r in rows for c in ("tail_flat_err_pct", "tail_card_err_pct")]
    bmr = [r[c] for r in rows for c in ("bmr_flat_err_pct", "bmr_card_err_pct")]
    print(f"tail_err_pct_worst = {worst(both)[1]:.3f}")
    print(f"bmr_err_pct_worst = {worst(bmr)[1]:.3f}")
    print(f"r1_um = {total_um(d['core_res']):.2f}")
    print(f"r2_um = {total_um(d['vgsr_res']):.2f}")
    print(f"sat_worst_v = {min(r['sat_worst'] for r in flat + card):.3f}")
    print(f"m14_vsb_past_axis_v = {max(r['m14_vsb_past_axis'] for r in flat + card):.3f}")
    print(f"sense_ua_greatest = {1e6 * max(r['i_sense'] for r in flat + card):.3f}")
    print(f"sense_pull_least = {min(r['sense_pull'] for r in flat + card):.3f}")
    print(f"sense_lift_least = {min(r['sense_lift'] for r in flat + card):.4g}")
    print(f"inject_share_greatest = {max(r['inject_share'] for r in flat + card):.4g}")
    return 0
