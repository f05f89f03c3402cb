# --------------------------------------------------------------------------------------------------------------
# junction.py  junction capacitance from the model card
# --------------------------------------------------------------------------------------------------------------
import json
import os
import re
import shutil
from pathlib import Path

from tensyn import ngspice
from tensyn.design import L_GRID_UM

STRIP_UM = 0.29
KEYS = ("cjs", "cjsws", "cjswgs", "pbs", "pbsws", "pbswgs", "mjs", "mjsws", "mjswgs",
        "tcj", "tcjsw", "tcjswg", "tpb", "tpbsw", "tpbswg", "tnom", "permod")
MODELS = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}
CACHE = Path("build/junction")


def netlist_geometry(nf, w_finger_um):
    """AD, AS (um^2) and PD, PS (um) of nf fingers of w_finger_um, as the netlists write them."""
    nf = int(nf)
    if nf < 1 or w_finger_um <= 0:
        raise ValueError(f"need nf >= 1 and a positive finger width, not nf={nf}, w={w_finger_um}")
    n_d, n_s = (nf + 1) // 2, (nf + 2) // 2
    return {"ad_um2": n_d * w_finger_um * STRIP_UM, "as_um2": n_s * w_finger_um * STRIP_UM,
            "pd_um": 2 * n_d * (w_finger_um + STRIP_UM), "ps_um": 2 * n_s * (w_finger_um + STRIP_UM)}


def card(device, corner, l_um, folder=None):
    """Junction parameters of the model bin of `device` at `l_um` (one 2 um finger), corner `corner`.

    Read from a cache under build/junction; on a miss, one ngspice run reads the cards of every L of the grid
    (and `l_um` if it is off the grid) for that device and corner, and caches each.
    """
    if device not in MODELS:
        raise ngspice.NgspiceError(f"junction card: device {device!r} is not one of {tuple(MODELS)}")
    root = Path(folder or CACHE)
    cached = root / f"{device}_{corner}_l{l_um:g}" / "card.json"
    if cached.is_file():
        return json.loads(cached.read_text())
    lengths = sorted(set(L_GRID_UM) | {float(l_um)})
    lines = [f"junction cards of {device} at {len(lengths)} lengths, {corner}", *ngspice.header(corner, 27),
             "vd d 0 0", "vg g 0 0"]
    lines += [f"xm{i} d g 0 0 {MODELS[device]} L={l:g} W=2 nf=1" for i, l in enumerate(lengths)]
    lines += [".control", "op"]
    for i, l in enumerate(lengths):
        lines += [f'echo "card {i} begins"', f"showmod m.xm{i}.m{MODELS[device]} : " + " ".join(KEYS)]
    lines += ['echo "cards end"', ".endc", ".end", ""]
    # a run folder and temporary names of this process alone: sizings started together share the cache
    run_folder = root / f"{device}_{corner}_run_{os.getpid()}"
    text = ngspice.run_log("\n".join(lines), run_folder, name="card")
    shutil.rmtree(run_folder, ignore_errors=True)
    parts = re.split(r"^card (\d+) begins\s*$", text.split("cards end")[0], flags=re.M)
    blocks = {int(parts[k]): parts[k + 1] for k in range(1, len(parts) - 1, 2)}
    for i, l in enumerate(lengths):
        if i not in blocks:
            raise ngspice.NgspiceError(f"junction card of {device} at L = {l:g} um: showmod printed nothing")
        out = {}
        for key in KEYS:
            m = re.search(rf"^\s*{key}\s+(\S+)\s*$", blocks[i], re.M)
            if not m:
                raise ngspice.NgspiceError(f"junction card of {device} at L = {l:g} um: showmod gave no {key}")
            out[key] = float(m.group(1))
        if out["permod"] != 1:
            raise ngspice.NgspiceError(f"junction card of {device}: perMod = {out['permod']:g}, the formula "
                                       f"assumes 1")
        dest = root / f"{device}_{corner}_l{l:g}" / "card.json"
        dest.parent.mkdir(parents=True, exist_ok=True)
        tmp = dest.with_name(f"card.json.{os.getpid()}.tmp")
        tmp.write_text(json.dumps(out, indent=1))
        tmp.replace(dest)
    return json.loads(cached.read_text())


def cap_f(c, area_m2, perim_m, gate_w_m, v_rev_v, temp_c):
    """BSIM4 junction capacitance (F) of one junction at reverse bias v_rev_v and temp_c, card c."""
    dt = temp_c + 273.15 - c["tnom"]
    cj = c["cjs"] * (1 + c["tcj"] * dt)
    cjsw = c["cjsws"] * (1 + c["tcjsw"] * dt)
    cjswg = c["cjswgs"] * (1 + c["tcjswg"] * dt)
    pb, pbsw, pbswg = c["pbs"] - c["tpb"] * dt, c["pbsws"] - c["tpbsw"] * dt, c["pbswgs"] - c["tpbswg"] * dt
    if min(pb, pbsw, pbswg) <= 0:
        raise ValueError(f"junction potential not positive at {temp_c} C")
    if v_rev_v <= -min(pb, pbsw, pbswg):
        raise ValueError(f"junction forward-biased past its potential: {v_rev_v} V")
    return (cj * area_m2 * (1 + v_rev_v / pb) ** -c["mjs"]
            + cjsw * (perim_m - gate_w_m) * (1 + v_rev_v / pbsw) ** -c["mjsws"]
            + cjswg * gate_w_m * (1 + v_rev_v / pbswg) ** -c["mjswgs"])


def drain_source_cap_f(device, corner, temp_c, l_um, nf, w_finger_um, vdb_v, vsb_v):
    """(C_db, C_sb) in F of an nf-finger device; voltages are reverse biases (magnitudes for the pfet)."""
    g = netlist_geometry(nf, w_finger_um)
    c = card(device, corner, l_um)
    w_m = nf * w_finger_um * 1e-6
    cdb = cap_f(c, g["ad_um2"] * 1e-12, g["pd_um"] * 1e-6, w_m, vdb_v, temp_c)
    csb = cap_f(c, g["as_um2"] * 1e-12, g["ps_um"] * 1e-6, w_m, vsb_v, temp_c)
    return cdb, csb
