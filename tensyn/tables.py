"""gm/ID tables swept from the kit in ngspice, and the lookup that refuses what was not swept.

The sweep itself (ngspice decks, one process per corner, temperature and device) is in `tensyn/sweep.py`;
this module holds the stored format, reading and writing a set, and the lookup.

## A set: build/tables/<corner>_<temp>/ (temp written as an integer, e.g. tt_27, ss_-40)

`<device>.npz`, device in DEVICES (nfet_01v8, pfet_01v8, pfet_01v8_lvt; the kit subcircuits of MODEL_OF), one
finger of `finger_w_um` (manifest), arrays float32 unless said:
  l_um (nL,)  vgs_v (nVGS,)  vds_v (nVDS,)  vsb_v (nVSB,)            axes (float64)
  id_a, gm_s, gds_s, gmb_s, cgg_f, cgs_f, cgd_f, vth_v, vdsat_v     shape (nL, nVSB, nVDS, nVGS)
The L axis is the device's, `l_axis(device)`: the L grid of tensyn.design from L_MIN_UM up. nfet_01v8 and
pfet_01v8 have the whole grid (0.15 to 4 um); pfet_01v8_lvt has 0.35 to 4 um, as the kit's lvt pfet bins start
at lmin = 0.35 um. For the pfets every axis and quantity is a magnitude (VSG, VSD, VBS; |ID|, |cgs| ...), so
all devices read alike; vth_v is BSIM4's in the n-type sense, positive but for pfet_01v8_lvt at ff and fs
125 C at L 0.35 (and 0.5) um, where it is negative: the device conducts at VSG = 0 there. Capacitances are
stored positive.
Noise on a sub-grid of nN gate voltages at each L and each (VDS, VSB) of its own two axes:
  noise_f_hz (nF,), noise_vds_v (nVDSn,), noise_vsb_v (nVSBn,) float64 (magnitudes for the pfets),
  noise_vgs_v, noise_gm_s, noise_id_a (nL, nVDSn, nVSBn, nN), noise_sid_a2hz (nL, nVDSn, nVSBn, nN, nF)
  drain-current noise, and the fit S_id(f) = (8/3) k T g gm + K / f**alpha: thermal_g (1 gives the thesis's
  2/3 factor), flicker_k, flicker_alpha (nL, nVDSn, nVSBn, nN).

`res_xhigh_po.npz`: w_um (nW,), rsh_ohm (nW,) body ohms per square (of drawn width), rhead_ohm (nW,) ohms
of each end, at the set's temperature as ngspice simulates it (float64; rhead is an end correction and may be
negative, rsh may not). And the card's body temperature coefficients, which ngspice-45 drops (see
tensyn/sweep.py): tc1_per_k, tc2_per_k2, tnom_c (float64 scalars), read from `.model resbody` of
`.subckt sky130_fd_pr__res_xhigh_po` in the model files the manifest hashes (`sweep.card_res_tc`).

`manifest.json`: the request (format, corner, temp_c, finger_w_um, axes with `l_um` a list per device, devices,
res widths, noise frequencies and sub-grid) and the facts (model library path and sha256, ngspice version, the
card's body tc and the file and line it came from). A set whose manifest differs from the request is rebuilt,
never reused (a set of format 1, two devices on one L list, is rebuilt). As JSON: {"request": request(corner,
temp_c), "facts": {...}}, written last (`write_manifest`), so a set without a manifest is unfinished.

## Writing a set

`save_device(folder, device, arrays)` and `save_resistor(folder, w_um, rsh_ohm, rhead_ohm, card_tc)` check what
they are given as the reader does, cast to the stored dtypes and write through a temporary name; `write_manifest`
closes the set. The sweep calls them; the tests write small synthetic sets with them.

## The lookup

`load(corner, temp_c, root)` -> TableSet; `TableSet.device(name)` -> DeviceTables; `TableSet.resistor(w_um)` ->
ResXhighPo, which unpacks as (rsh_ohm, rhead_ohm) and carries w_um, temp_c, tc1_per_k, tc2_per_k2, tnom_c and
`card_factor(temp_c)` = 1 + tc1 (T - tnom) + tc2 (T - tnom)^2, the card's body at T over its value at tnom
(0.7800 at 125 C, 1.1720 at -40 C). The simulated body (rsh) is flat in temperature, so silicon's body at T
is about rsh * card_factor(T); `card_factor(temp_c, tc1_per_k, tc2_per_k2, tnom_c)` is the same over arrays.
`DeviceTables.at(l_um, vgs_v, vds_v, vsb_v)` interpolates, at one L of the grid (never between two L), along
VGS, VDS and VSB (trilinear, over the eight nodes around the point) on log(ID), on the ratios gm/ID, gds/ID,
gmb/ID, cgg/ID, cgs/ID, cgd/ID, and on vth and vdsat directly; it returns per-finger ID, gm, gds, gmb, caps,
vth, vdsat and the ratios. Arguments broadcast as numpy arrays. For the pfet, pass magnitudes: vgs_v is VSG,
vds_v is VSD, vsb_v is VBS, and every result is a magnitude.
`DeviceTables.vgs_for_gm_id(l_um, gm_id, vds_v, vsb_v)` inverts gm/ID on one branch: from the VGS node of the
greatest gm/ID on the swept axis (the top of the weak-inversion plateau, at that L, VDS and VSB) up to 1.8 V;
it returns the lowest VGS on that branch whose interpolated gm/ID equals the target, so `at()` at that VGS
gives back the target. A gm/ID above the greatest or below the least on the branch is refused. On the tt 27 C
nfet the peak sits at VGS 0 to 20 mV and the branch falls but for float32 ripples of under 0.002 /V in the
plateau, where the answer (the lowest VGS) is ill-conditioned: gm/ID there is flat over a hundred mV.
`DeviceTables.noise(l_um, vds, vsb)` is the noise sub-grid at its bias nearest to (vds, vsb), `noise_branch`
its part from the greatest gm/ID up, and `noise_fit(l_um, gm_id, id_a, vds, vsb)` the fit read on the branches
of the four sub-grid biases around the point and blended bilinearly in VDS and VSB. Past the sub-grid's VDS or
VSB axis the bias is held at the axis's end, the one place the lookup answers outside what was swept.

Anything not swept raises Uncharacterised, naming the region asked for and the nearest characterised one:
a corner or temperature not built, an L off the grid or below the device's L axis (pfet_01v8_lvt at 0.15,
0.18 and 0.25 um: nearest 0.35 um), a voltage past either end of an axis (a tolerance of
AXIS_TOL_V only absorbs rounding), a gm/ID not reached, another device, an unswept resistor width, and a
missing, truncated or garbled file. Nothing extrapolates.
"""
import json
import os
import zipfile
import zlib
from pathlib import Path

import numpy as np

from tensyn.design import L_GRID_UM

FORMAT = 3                 # 3: the noise sub-grid over its own VDS and VSB axes
DEVICES = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")
MODEL_OF = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8",
            "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt"}
L_MIN_UM = {"pfet_01v8_lvt": 0.35}     # the kit's lvt pfet model bins start at lmin = 0.35 um
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS_C = (-40, 27, 125)
FINGER_W_UM = 2.0
VGS_V = np.round(np.arange(0, 181) * 0.01, 6)             # 0 to 1.8 V by 10 mV
VDS_V = np.round(0.05 + np.arange(0, 36) * 0.05, 6)       # 0.05 to 1.8 V by 50 mV
VSB_V = np.array([0.0, 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.75])   # 0.75: the reference's M14 source reaches 0.65 V
RES_WIDTHS_UM = (0.35, 0.69, 1.41)
NOISE_F_HZ = (10.0, 1e3, 1e5, 1e7)
QUANTITIES = ("id_a", "gm_s", "gds_s", "gmb_s", "cgg_f", "cgs_f", "cgd_f", "vth_v", "vdsat_v")
ROOT = Path("build/tables")

AXES = ("l_um", "vsb_v", "vds_v", "vgs_v")
NOISE_AXES = ("noise_f_hz", "noise_vds_v", "noise_vsb_v")
NOISE_KEYS = NOISE_AXES + ("noise_vgs_v", "noise_sid_a2hz", "noise_gm_s", "noise_id_a", "thermal_g", "flicker_k",
                           "flicker_alpha")
RATIO_OF = {"gm_s": "gm_id", "gds_s": "gds_id", "gmb_s": "gmb_id", "cgg_f": "cgg_id", "cgs_f": "cgs_id",
            "cgd_f": "cgd_id"}
COL = {name: i for i, name in enumerate(("log_id", *RATIO_OF.values(), "vth_v", "vdsat_v"))}
RES_FILE = "res_xhigh_po.npz"
RES_CARD_KEYS = ("tc1_per_k", "tc2_per_k2", "tnom_c")
AXIS_TOL_V = 1e-9          # absorbs rounding of a caller's voltage only; 1 uV past an end is refused
CHUNK = 1 << 15            # lookup points per gather (memory, not speed)


class Uncharacterised(LookupError):
    """A query outside what the tables hold: names the region asked for and the nearest characterised one."""


def set_name(corner, temp_c):
    return f"{corner}_{int(round(temp_c))}"


def set_dir(corner, temp_c, root=ROOT):
    return Path(root) / set_name(corner, temp_c)


def l_axis(device):
    """The L axis (um) of one device: the points of the L grid at or above its L_MIN_UM."""
    if device not in DEVICES:
        raise Uncharacterised(f"device {device!r} is not characterised; characterised devices: {', '.join(DEVICES)}")
    lo = L_MIN_UM.get(device, 0.0)
    return tuple(float(x) for x in L_GRID_UM if x >= lo - 1e-9)


def card_factor(temp_c, tc1_per_k, tc2_per_k2, tnom_c):
    """The card's resistance at temp_c over its value at tnom_c: 1 + tc1 dT + tc2 dT^2 (arrays broadcast)."""
    dt = np.asarray(temp_c, float) - tnom_c
    out = 1.0 + tc1_per_k * dt + tc2_per_k2 * dt * dt
    return float(out) if np.ndim(out) == 0 else out


def request(corner, temp_c):
    """The manifest's request part for one set: what a built set must match to be reused."""
    return {
        "format": FORMAT,
        "corner": corner,
        "temp_c": int(round(temp_c)),
        "finger_w_um": FINGER_W_UM,
        "l_um": {d: list(l_axis(d)) for d in DEVICES},
        "vgs_v": [float(VGS_V[0]), float(VGS_V[-1]), len(VGS_V)],
        "vds_v": [float(VDS_V[0]), float(VDS_V[-1]), len(VDS_V)],
        "vsb_v": [float(v) for v in VSB_V],
        "devices": list(DEVICES),
        "res_widths_um": list(RES_WIDTHS_UM),
        "noise_f_hz": list(NOISE_F_HZ),
    }


def read_manifest(folder):
    """The manifest of a set folder as a dict, None when there is none; a garbled one raises Uncharacterised."""
    path = Path(folder) / "manifest.json"
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        return None
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise Uncharacterised(f"{path}: garbled manifest ({err}); rebuild the set with `tensyn tables`") from None


# --- writing a set -------------------------------------------------------------------------------------------

def _atomic_savez(path, arrays):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".part")
    with open(tmp, "wb") as fh:
        np.savez_compressed(fh, **arrays)
    os.replace(tmp, path)


def save_device(folder, device, arrays, req=None):
    """Write `<device>.npz` in `folder` from a dict of arrays in the stored format (checked as the reader checks).

    `req` is the request the set answers (default: the module's axes, as request() gives them).
    """
    if device not in DEVICES:
        raise ValueError(f"device {device!r} is not one of {DEVICES}")
    req = req or request("tt", 27)
    f64 = AXES + NOISE_AXES
    out = {key: np.asarray(arrays[key], dtype=np.float64 if key in f64 else np.float32)
           for key in AXES + QUANTITIES + NOISE_KEYS if key in arrays}
    where = Path(folder) / f"{device}.npz"
    try:
        _check_device(out, req, where, device)
        if any(k in out for k in NOISE_KEYS):       # noise is optional to write, checked whole when present
            _check_noise(out, req, where, device)
    except Uncharacterised as err:
        raise ValueError(f"not written: {err}") from None
    _atomic_savez(where, out)
    return where


def save_resistor(folder, w_um, rsh_ohm, rhead_ohm, card_tc, req=None):
    """Write `res_xhigh_po.npz` in `folder` (checked as the reader checks).

    card_tc: the card's body coefficients {tc1_per_k, tc2_per_k2, tnom_c}, as `sweep.card_res_tc` reads them.
    """
    req = req or request("tt", 27)
    missing = [k for k in RES_CARD_KEYS if k not in card_tc]
    if missing:
        raise ValueError(f"not written: card_tc has no {', '.join(missing)}")
    out = {"w_um": np.asarray(w_um, dtype=np.float64), "rsh_ohm": np.asarray(rsh_ohm, dtype=np.float64),
           "rhead_ohm": np.asarray(rhead_ohm, dtype=np.float64),
           **{k: np.asarray(card_tc[k], dtype=np.float64) for k in RES_CARD_KEYS}}
    where = Path(folder) / RES_FILE
    try:
        _check_resistor(out, req, where)
    except Uncharacterised as err:
        raise ValueError(f"not written: {err}") from None
    _atomic_savez(where, out)
    return where


def write_manifest(folder, corner, temp_c, facts):
    """Close a set: write manifest.json with request(corner, temp_c) and the facts of the build, last."""
    path = Path(folder) / "manifest.json"
    tmp = path.with_name("manifest.json.part")
    tmp.write_text(json.dumps({"request": request(corner, temp_c), "facts": facts}, indent=1) + "\n")
    os.replace(tmp, path)
    return path


# --- reading and checking ------------------------------------------------------------------------------------

def _rebuild(path, what):
    return Uncharacterised(f"{path}: {what}; rebuild the set with `tensyn tables`")


def _read_npz(path):
    """Every array of an npz file, read in full; a missing, truncated or garbled file raises Uncharacterised."""
    path = Path(path)
    if not path.is_file():
        raise _rebuild(path, "missing table file")
    try:
        with np.load(path, allow_pickle=False) as npz:
            return {key: npz[key] for key in npz.files}
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error) as err:
        raise _rebuild(path, f"truncated or garbled table file ({type(err).__name__}: {err})") from None


def _l_of(req, device, where):
    """The L axis of one device in a request (a list per device)."""
    ls = req.get("l_um")
    if not isinstance(ls, dict) or device not in ls:
        raise _rebuild(where, f"manifest has no L axis for {device}")
    return np.array(ls[device], float)


def _axes_of(req, device, where=""):
    lo, hi, n = req["vgs_v"]
    vgs = np.linspace(lo, hi, int(n))
    lo, hi, n = req["vds_v"]
    vds = np.linspace(lo, hi, int(n))
    return {"l_um": _l_of(req, device, where), "vsb_v": np.array(req["vsb_v"], float), "vds_v": vds,
            "vgs_v": vgs}


def _check_device(arr, req, where, device):
    for key in AXES + QUANTITIES:
        if key not in arr:
            raise _rebuild(where, f"garbled table file: no array {key}")
    want = _axes_of(req, device, where)
    for key in AXES:
        a = np.asarray(arr[key], float)
        if a.shape != want[key].shape or not np.allclose(a, want[key], rtol=0, atol=AXIS_TOL_V):
            raise _rebuild(where, f"garbled table file: axis {key} is not the manifest's "
                                  f"({a.size} points from {a.min() if a.size else 'none'})")
    shape = tuple(want[k].size for k in ("l_um", "vsb_v", "vds_v", "vgs_v"))
    for key in QUANTITIES:
        q = arr[key]
        if q.shape != shape:
            raise _rebuild(where, f"garbled table file: {key} has shape {q.shape}, not {shape}")
        bad = ~np.isfinite(q)
        if bad.any():
            raise _rebuild(where, f"garbled table file: {key} has {int(bad.sum())} values that are not numbers")
    low = arr["id_a"] <= 0
    if low.any():
        raise _rebuild(where, f"garbled table file: id_a is not positive at {int(low.sum())} points "
                              f"(first at index {tuple(int(i) for i in np.argwhere(low)[0])})")
    for key in ("cgg_f", "cgs_f", "cgd_f"):
        if (arr[key] < 0).any():
            raise _rebuild(where, f"garbled table file: {key} is negative at {int((arr[key] < 0).sum())} points; "
                                  "the format stores capacitances positive")


def _check_noise(arr, req, where, device):
    for key in NOISE_KEYS:
        if key not in arr:
            raise _rebuild(where, f"garbled table file: no noise array {key}")
    n_l = _l_of(req, device, where).size
    f = np.asarray(arr["noise_f_hz"], float)
    if f.shape != (len(req["noise_f_hz"]),) or not np.allclose(f, req["noise_f_hz"], rtol=1e-12, atol=0):
        raise _rebuild(where, f"garbled table file: noise_f_hz {f.tolist()} is not the manifest's "
                              f"{req['noise_f_hz']}")
    for key in ("noise_vds_v", "noise_vsb_v"):
        a = np.asarray(arr[key])
        if a.ndim != 1 or a.size < 1 or not np.isfinite(a).all() or np.any(np.diff(a) <= 0):
            raise _rebuild(where, f"garbled table file: {key} is not a rising axis of voltages "
                                  f"(shape {a.shape})")
    sub = np.asarray(arr["noise_vgs_v"])
    bias = (n_l, np.asarray(arr["noise_vds_v"]).size, np.asarray(arr["noise_vsb_v"]).size)
    if sub.ndim != 4 or sub.shape[:3] != bias or sub.shape[3] < 1:
        raise _rebuild(where, f"garbled table file: noise_vgs_v has shape {sub.shape}, not {bias + ('nN',)}")
    for key in NOISE_KEYS:
        a = np.asarray(arr[key])
        want = {"noise_f_hz": f.shape, "noise_vds_v": bias[1:2], "noise_vsb_v": bias[2:],
                "noise_sid_a2hz": sub.shape + f.shape}.get(key, sub.shape)
        if a.shape != want:
            raise _rebuild(where, f"garbled table file: {key} has shape {a.shape}, not {want}")
        if not np.isfinite(a).all():
            raise _rebuild(where, f"garbled table file: {key} has values that are not numbers")


def _check_resistor(arr, req, where):
    for key in ("w_um", "rsh_ohm", "rhead_ohm") + RES_CARD_KEYS:
        if key not in arr:
            raise _rebuild(where, f"garbled table file: no array {key}")
    for key in RES_CARD_KEYS:
        a = np.asarray(arr[key])
        if a.shape != () or not np.isfinite(a):
            raise _rebuild(where, f"garbled table file: {key} is not one finite number")
    w = np.asarray(arr["w_um"], float)
    want = np.array(req["res_widths_um"], float)
    if w.shape != want.shape or not np.allclose(w, want, rtol=0, atol=1e-9):
        raise _rebuild(where, f"garbled table file: widths {w.tolist()} are not the manifest's {want.tolist()}")
    for key in ("rsh_ohm", "rhead_ohm"):
        a = np.asarray(arr[key], float)
        if a.shape != want.shape or not np.isfinite(a).all():
            raise _rebuild(where, f"garbled table file: {key} is not {want.size} finite ohms")
    # rhead is the fit's end correction and may be negative (the kit's model is linear in L); rsh may not.
    if (np.asarray(arr["rsh_ohm"]) <= 0).any():
        raise _rebuild(where, "garbled table file: rsh_ohm is not positive")


def _nearest(grid, x):
    grid = np.asarray(grid, float)
    return grid[int(np.argmin(np.abs(grid - x)))]


def built_sets(root=ROOT):
    """Names (corner, temp_c) of the sets under root that have a manifest."""
    out = []
    root = Path(root)
    if not root.is_dir():
        return out
    for corner in CORNERS:
        for temp in TEMPS_C:
            if (set_dir(corner, temp, root) / "manifest.json").is_file():
                out.append((corner, temp))
    return out


def load(corner, temp_c, root=ROOT):
    """The table set of one (corner, temperature) under root, its manifest checked against request().

    Refuses (Uncharacterised) a corner or temperature that is not characterised or not built, a missing or
    garbled manifest, a manifest built for another request, and a missing table file.
    """
    if corner not in CORNERS:
        raise Uncharacterised(f"corner {corner!r} is not characterised; characterised corners: {' '.join(CORNERS)}")
    temp = float(temp_c)
    if not np.isfinite(temp) or min(abs(temp - t) for t in TEMPS_C) > 1e-9:
        raise Uncharacterised(f"temperature {temp_c} C is not characterised; nearest characterised: "
                              f"{_nearest(TEMPS_C, temp if np.isfinite(temp) else 27):g} C "
                              f"(of {', '.join(str(t) for t in TEMPS_C)} C)")
    folder = set_dir(corner, temp, root)
    if not folder.is_dir():
        built = built_sets(root)
        if built:
            near = min(built, key=lambda ct: (ct[0] != corner, abs(ct[1] - temp)))
            hint = f"nearest characterised set built: {set_name(*near)}"
        else:
            hint = "no set is built there"
        raise Uncharacterised(f"set {set_name(corner, temp)} is not built under {root}; {hint}; "
                              "build it with `tensyn tables`")
    man = read_manifest(folder)
    if man is None:
        raise _rebuild(folder / "manifest.json", "missing manifest")
    if not isinstance(man, dict) or not isinstance(man.get("request"), dict):
        raise _rebuild(folder / "manifest.json", "garbled manifest (no request)")
    want = json.loads(json.dumps(request(corner, temp)))
    if man["request"] != want:
        keys = sorted(k for k in set(want) | set(man["request"]) if man["request"].get(k) != want.get(k))
        raise _rebuild(folder / "manifest.json", f"set built for another request (differs in {', '.join(keys)})")
    for name in [f"{d}.npz" for d in DEVICES] + [RES_FILE]:
        if not (folder / name).is_file():
            raise _rebuild(folder / name, "missing table file")
    return TableSet(corner, int(round(temp)), folder, man)


class TableSet:
    """One built set: devices read on first use, the resistor, the manifest."""

    def __init__(self, corner, temp_c, folder, manifest):
        self.corner, self.temp_c, self.folder, self.manifest = corner, temp_c, Path(folder), manifest
        self.request = manifest["request"]
        self._devices = {}
        self._res = None

    def device(self, name):
        """DeviceTables of `name` (one of DEVICES, or the kit's full model name)."""
        short = {m: d for d, m in MODEL_OF.items()}.get(name, name)
        if short not in DEVICES:
            raise Uncharacterised(f"device {name!r} is not characterised in {self.folder}; "
                                  f"characterised devices: {', '.join(DEVICES)}")
        if short not in self._devices:
            path = self.folder / f"{short}.npz"
            arr = _read_npz(path)
            _check_device(arr, self.request, path, short)
            self._devices[short] = DeviceTables(short, arr, self.request, path)
        return self._devices[short]

    def resistor(self, w_um):
        """res_xhigh_po at a swept width, at this set's corner and temperature: a ResXhighPo, which unpacks as
        (rsh_ohm, rhead_ohm) and carries the card's body tc and card_factor(temp_c)."""
        if self._res is None:
            path = self.folder / RES_FILE
            arr = _read_npz(path)
            _check_resistor(arr, self.request, path)
            self._res = arr
        w = np.asarray(self._res["w_um"], float)
        hit = np.abs(w - float(w_um)) <= 1e-9
        if not hit.any():
            raise Uncharacterised(f"res_xhigh_po width {w_um} um is not swept in {self.folder}; nearest swept: "
                                  f"{_nearest(w, float(w_um)):g} um (of {', '.join(f'{x:g}' for x in w)} um)")
        k = int(np.argmax(hit))
        card = {key: float(self._res[key]) for key in RES_CARD_KEYS}
        return ResXhighPo(float(self._res["rsh_ohm"][k]), float(self._res["rhead_ohm"][k]), w_um=float(w[k]),
                          temp_c=self.temp_c, **card)


class ResXhighPo(tuple):
    """res_xhigh_po at one swept width of one set: unpacks as (rsh_ohm, rhead_ohm), as ngspice simulates them.

    Also w_um, temp_c (the set's), and the card's body coefficients tc1_per_k, tc2_per_k2, tnom_c, which
    ngspice-45 does not apply (the simulated body is flat in temperature; silicon follows the card).
    """

    def __new__(cls, rsh_ohm, rhead_ohm, *, w_um, temp_c, tc1_per_k, tc2_per_k2, tnom_c):
        self = super().__new__(cls, (rsh_ohm, rhead_ohm))
        self.w_um, self.temp_c = w_um, temp_c
        self.tc1_per_k, self.tc2_per_k2, self.tnom_c = tc1_per_k, tc2_per_k2, tnom_c
        return self

    @property
    def rsh_ohm(self):
        return self[0]

    @property
    def rhead_ohm(self):
        return self[1]

    def card_factor(self, temp_c):
        """The card's body at temp_c (C) over its value at tnom: 1 + tc1 (T - tnom) + tc2 (T - tnom)^2."""
        return card_factor(temp_c, self.tc1_per_k, self.tc2_per_k2, self.tnom_c)


class DeviceTables:
    """The tables of one device in one set, held as the interpolated quantities (log ID, ratios, vth, vdsat)."""

    def __init__(self, name, arr, req, path):
        self.name, self.path, self.request = name, Path(path), req
        self._arr = arr
        self.l_um = np.asarray(arr["l_um"], float)
        self.vsb_v = np.asarray(arr["vsb_v"], float)
        self.vds_v = np.asarray(arr["vds_v"], float)
        self.vgs_v = np.asarray(arr["vgs_v"], float)
        i_d = arr["id_a"].astype(np.float64)
        cols = [np.log(i_d)]
        for key in RATIO_OF:
            cols.append(arr[key].astype(np.float64) / i_d)
        cols += [arr["vth_v"].astype(np.float64), arr["vdsat_v"].astype(np.float64)]
        self._shape = i_d.shape
        # (nL * nVSB * nVDS * nVGS, nQ), VGS fastest: the two VGS neighbours sit side by side.
        self._t = np.ascontiguousarray(np.stack(cols, axis=-1).reshape(-1, len(cols)))
        self._gm_id = self._t[:, COL["gm_id"]].reshape(self._shape)
        # the names the caller's voltages carry: magnitudes VBS, VSD, VSG for the pfet
        self._vsb, self._vds, self._vgs = ("VSB", "VDS", "VGS") if name.startswith("n") else ("VBS", "VSD", "VSG")
        self._noise_checked = False
        self._branches = {}

    # -- the axes --

    def _l_index(self, l_um):
        l_um = np.asarray(l_um, float)
        k = np.minimum(np.searchsorted(self.l_um, l_um - 1e-9), self.l_um.size - 1)
        ok = np.abs(self.l_um[k] - l_um) <= 1e-9
        if not ok.all():
            bad = float(l_um[~ok].flat[0])
            grid = ", ".join(f"{x:g}" for x in self.l_um)
            near = _nearest(self.l_um, bad)
            if min(abs(bad - x) for x in L_GRID_UM) <= 1e-9:      # on the project's grid, not on this device's
                raise Uncharacterised(f"{self.name}: L = {bad:g} um is not characterised for this device (its L "
                                      f"axis starts at {self.l_um[0]:g} um, where its model bins start); nearest "
                                      f"characterised L = {near:g} um (grid {grid} um)")
            raise Uncharacterised(f"{self.name}: L = {bad:g} um is off the L grid; nearest characterised "
                                  f"L = {near:g} um (grid {grid} um)")
        return k

    def _locate(self, axis, x, label):
        """Index of the lower neighbour and the weight of the upper one; refuses a point past either end."""
        x = np.asarray(x, float)
        lo, hi = axis[0], axis[-1]
        bad = ~((x >= lo - AXIS_TOL_V) & (x <= hi + AXIS_TOL_V))
        if bad.any():
            v = float(x[bad].flat[0])
            near = lo if not (v > hi) else hi
            raise Uncharacterised(f"{self.name}: {label} = {v:.9g} V is past the swept {label} axis "
                                  f"({lo:g} to {hi:g} V; {int(bad.sum())} point(s) outside); nearest "
                                  f"characterised {label} = {near:g} V")
        k = np.minimum(np.maximum(np.searchsorted(axis, x, side="right") - 1, 0), axis.size - 2)
        t = np.minimum(np.maximum((x - axis[k]) / (axis[k + 1] - axis[k]), 0.0), 1.0)
        return k, t

    # -- forward lookup --

    def at(self, l_um, vgs_v, vds_v, vsb_v):
        """Per-finger small-signal quantities at (L on the grid, VGS, VDS, VSB); arrays broadcast.

        Returns id_a, gm_s, gds_s, gmb_s, cgg_f, cgs_f, cgd_f (positive), vth_v, vdsat_v, and the ratios
        gm_id, gds_id, gmb_id (1/V). For the pfet the arguments and results are magnitudes.
        """
        l_um, vgs_v, vds_v, vsb_v = np.broadcast_arrays(*(np.asarray(a, float) for a in (l_um, vgs_v, vds_v, vsb_v)))
        shape = l_um.shape
        li = self._l_index(l_um).ravel()
        ia, ta = self._locate(self.vsb_v, vsb_v.ravel(), self._vsb)
        ja, ua = self._locate(self.vds_v, vds_v.ravel(), self._vds)
        ka, sa = self._locate(self.vgs_v, vgs_v.ravel(), self._vgs)
        n_l, n_b, n_d, n_g = self._shape
        out = np.empty((li.size, self._t.shape[1]))
        offs = np.array([0, 1, n_g, n_g + 1, n_d * n_g, n_d * n_g + 1, (n_d + 1) * n_g, (n_d + 1) * n_g + 1])
        for a in range(0, li.size, CHUNK):
            b = slice(a, a + CHUNK)
            base = ((li[b] * n_b + ia[b]) * n_d + ja[b]) * n_g + ka[b]
            t, u, s = ta[b], ua[b], sa[b]
            w = np.stack([(1 - t) * (1 - u) * (1 - s), (1 - t) * (1 - u) * s, (1 - t) * u * (1 - s), (1 - t) * u * s,
                          t * (1 - u) * (1 - s), t * (1 - u) * s, t * u * (1 - s), t * u * s], axis=1)
            out[b] = np.einsum("nc,ncq->nq", w, self._t[base[:, None] + offs])
        return self._result(out, shape)

    @staticmethod
    def _result(q, shape):
        i_d = np.exp(q[:, COL["log_id"]])
        res = {"id_a": i_d}
        for key, ratio in RATIO_OF.items():
            res[ratio] = q[:, COL[ratio]]
            res[key] = q[:, COL[ratio]] * i_d
        res["vth_v"] = q[:, COL["vth_v"]]
        res["vdsat_v"] = q[:, COL["vdsat_v"]]
        return {k: v.reshape(shape) for k, v in res.items()}

    # -- inverse: VGS for a gm/ID --

    def gm_id_curve(self, l_um, vds_v, vsb_v):
        """gm/ID at every VGS node for one (L, VDS, VSB), bilinear in VDS and VSB as `at()` takes it."""
        li = int(self._l_index(float(l_um)))
        i, t = self._locate(self.vsb_v, float(vsb_v), self._vsb)
        j, u = self._locate(self.vds_v, float(vds_v), self._vds)
        g = self._gm_id[li]
        return ((1 - t) * ((1 - u) * g[i, j] + u * g[i, j + 1]) + t * ((1 - u) * g[i + 1, j] + u * g[i + 1, j + 1]))

    def vgs_for_gm_id(self, l_um, gm_id, vds_v, vsb_v):
        """VGS (V) at which the interpolated gm/ID equals `gm_id` (1/V), on the branch above the peak.

        The branch runs from the VGS node of the greatest gm/ID (at that L, VDS and VSB) to the top of the
        axis; the answer is the lowest VGS on it where gm/ID meets the target, found on the same piecewise-linear
        gm/ID that `at()` interpolates. Arrays broadcast; a target above the greatest or below the least gm/ID
        on the branch raises Uncharacterised with the characterised range.
        """
        if np.size(l_um) == np.size(vds_v) == np.size(vsb_v) == 1:          # one bias: one curve
            l, vds, vsb = (float(np.ravel(a)[0]) for a in (l_um, vds_v, vsb_v))
            gm_id = np.asarray(gm_id, float)
            return self._invert(self.gm_id_curve(l, vds, vsb), gm_id.ravel(), l, vds, vsb).reshape(gm_id.shape)
        l_um, gm_id, vds_v, vsb_v = np.broadcast_arrays(*(np.asarray(a, float) for a in (l_um, gm_id, vds_v, vsb_v)))
        shape = gm_id.shape
        out = np.empty(gm_id.size)
        cases = np.stack([l_um.ravel(), vds_v.ravel(), vsb_v.ravel()], axis=1)
        uniq, inv = np.unique(cases, axis=0, return_inverse=True)
        inv = inv.ravel()
        targets = gm_id.ravel()
        for c, (l, vds, vsb) in enumerate(uniq):
            sel = inv == c
            out[sel] = self._invert(self.gm_id_curve(l, vds, vsb), targets[sel], l, vds, vsb)
        return out.reshape(shape)

    def _invert(self, g, target, l, vds, vsb):
        bad = ~np.isfinite(target)
        if bad.any():
            raise Uncharacterised(f"{self.name}: gm/ID = {float(target[bad][0])} is not a number")
        k0 = int(np.argmax(g))
        branch = np.minimum.accumulate(g[k0:])
        top, least = branch[0], branch[-1]
        over, under = target > top, target < least
        if over.any() or under.any():
            x = float(target[over | under][0])
            near, at_v = (top, self.vgs_v[k0]) if x > top else (least, self.vgs_v[k0 + int(np.argmin(g[k0:]))])
            raise Uncharacterised(
                f"{self.name} L = {l:g} um, {self._vds} = {vds:g} V, {self._vsb} = {vsb:g} V: gm/ID = {x:.6g} /V "
                f"is reached by no {self._vgs} on the swept axis (branch {self.vgs_v[k0]:g} to {self.vgs_v[-1]:g} V "
                f"gives {least:.6g} to {top:.6g} /V); nearest characterised gm/ID = {near:.6g} /V at "
                f"{self._vgs} = {at_v:g} V")
        # first node of the branch whose running minimum is at or below the target
        k1 = np.argmax(branch[None, :] <= target[:, None], axis=1)
        vgs = np.empty(target.size)
        on_peak = k1 == 0
        vgs[on_peak] = self.vgs_v[k0]
        k = k0 + k1[~on_peak]
        g0, g1 = g[k - 1], g[k]          # g0 > target >= g1
        x = target[~on_peak]
        vgs[~on_peak] = self.vgs_v[k - 1] + (g0 - x) / (g0 - g1) * (self.vgs_v[k] - self.vgs_v[k - 1])
        return vgs

    # -- inverse: VGS for a drain current --

    def vgs_for_id(self, l_um, id_a, vds_v, vsb_v):
        """VGS (V) at which the interpolated per-finger ID equals `id_a` (A), at one L of the grid.

        log(ID) is taken along VGS at each point's (VDS, VSB), bilinear in VDS and VSB as `at()` takes it, and
        inverted on its rising branch (from the VGS node of the least ID up; the running maximum makes it
        monotonic where float32 ripples would not be), linear in VGS between nodes as `at()` interpolates, so
        `at()` at the answer gives back `id_a`. Arrays broadcast. An ID below the least or above the greatest on
        the branch raises Uncharacterised with the characterised range.
        """
        l_um, id_a, vds_v, vsb_v = np.broadcast_arrays(*(np.asarray(a, float) for a in (l_um, id_a, vds_v, vsb_v)))
        shape = id_a.shape
        li = self._l_index(l_um).ravel()
        target = id_a.ravel()
        if not (np.all(np.isfinite(target)) and np.all(target > 0)):
            raise Uncharacterised(f"{self.name}: ID = {float(target[~(np.isfinite(target) & (target > 0))][0])} A "
                                  f"is not a positive number")
        ia, ta = self._locate(self.vsb_v, vsb_v.ravel(), self._vsb)
        ja, ua = self._locate(self.vds_v, vds_v.ravel(), self._vds)
        n_l, n_b, n_d, n_g = self._shape
        logid = self._t[:, COL["log_id"]].reshape(self._shape)
        t, u = ta[:, None], ua[:, None]
        curve = ((1 - t) * ((1 - u) * logid[li, ia, ja] + u * logid[li, ia, ja + 1])
                 + t * ((1 - u) * logid[li, ia + 1, ja] + u * logid[li, ia + 1, ja + 1]))   # (N, nVGS)
        k0 = np.argmin(curve, axis=1)
        cols = np.arange(n_g)[None, :]
        branch = np.where(cols >= k0[:, None], curve, -np.inf)
        branch = np.maximum.accumulate(branch, axis=1)
        lo = curve[np.arange(curve.shape[0]), k0]
        hi = branch[:, -1]
        x = np.log(target)
        bad = (x < lo - 1e-12) | (x > hi + 1e-12)
        if bad.any():
            b = int(np.argmax(bad))
            near = np.exp(lo[b]) if x[b] < lo[b] else np.exp(hi[b])
            raise Uncharacterised(
                f"{self.name} L = {float(l_um.ravel()[b]):g} um, {self._vds} = {float(vds_v.ravel()[b]):g} V, "
                f"{self._vsb} = {float(vsb_v.ravel()[b]):g} V: ID = {target[b]:.6g} A a finger is reached by no "
                f"{self._vgs} on the swept axis ({np.exp(lo[b]):.4g} to {np.exp(hi[b]):.4g} A; {int(bad.sum())} "
                f"point(s) outside); nearest characterised ID = {near:.6g} A")
        # first node whose running maximum reaches the target (at or after k0)
        k = np.argmax(branch >= x[:, None] - 1e-12, axis=1)
        k = np.maximum(k, 1)
        g0 = branch[np.arange(k.size), k - 1]
        g1 = branch[np.arange(k.size), k]
        step = np.where(g1 > g0, g1 - g0, 1.0)
        w = np.clip(np.where(g1 > g0, (x - g0) / step, 1.0), 0.0, 1.0)
        vgs = self.vgs_v[k - 1] + w * (self.vgs_v[k] - self.vgs_v[k - 1])
        at_k0 = k <= k0
        vgs = np.where(at_k0, self.vgs_v[k0], vgs)
        return vgs.reshape(shape)

    # -- noise sub-grid --

    def _noise_arrays(self):
        if not self._noise_checked:
            _check_noise(self._arr, self.request, self.path, self.name)
            self._noise_checked = True
        return self._arr

    @property
    def noise_vds_v(self):
        """The noise sub-grid's VDS axis (V; VSD for the pfets)."""
        return np.asarray(self._noise_arrays()["noise_vds_v"], float)

    @property
    def noise_vsb_v(self):
        """The noise sub-grid's VSB axis (V; VBS for the pfets)."""
        return np.asarray(self._noise_arrays()["noise_vsb_v"], float)

    def _noise_bias(self, vds, vsb):
        vds, vsb = float(vds), float(vsb)
        if not (np.isfinite(vds) and np.isfinite(vsb)):
            raise Uncharacterised(f"{self.name}: noise asked at {self._vds} = {vds} V, {self._vsb} = {vsb} V")
        return (int(np.argmin(np.abs(self.noise_vds_v - vds))), int(np.argmin(np.abs(self.noise_vsb_v - vsb))))

    def noise(self, l_um, vds=0.9, vsb=0.0):
        """The noise sub-grid at one L of the grid and at the sub-grid's VDS and VSB nearest to vds and vsb.

        vgs_v, gm_id (1/V), id_a, gm_s, thermal_g, flicker_k, flicker_alpha (nN,); sid_a2hz (nN, nF); f_hz (nF,);
        vds_v and vsb_v, the bias read. The fit is S_id(f) = (8/3) k T g gm + K / f**alpha.
        """
        li = int(self._l_index(float(l_um)))
        return self._noise_at(li, *self._noise_bias(vds, vsb))

    def _noise_at(self, li, j, b):
        a = self._noise_arrays()
        at = (li, j, b)
        out = {"f_hz": np.asarray(a["noise_f_hz"], float), "vds_v": float(a["noise_vds_v"][j]),
               "vsb_v": float(a["noise_vsb_v"][b])}
        for key, name in (("noise_vgs_v", "vgs_v"), ("noise_id_a", "id_a"), ("noise_gm_s", "gm_s"),
                          ("noise_sid_a2hz", "sid_a2hz"), ("thermal_g", "thermal_g"), ("flicker_k", "flicker_k"),
                          ("flicker_alpha", "flicker_alpha")):
            out[name] = a[key][at].astype(float)
        out["gm_id"] = out["gm_s"] / out["id_a"]
        return out

    def noise_branch(self, l_um, vds=0.9, vsb=0.0):
        """The noise sub-grid at one L and bias (as `noise` picks it) from its point of greatest gm/ID up in VGS,
        each point under every point before it; fewer than two such points are refused."""
        li = int(self._l_index(float(l_um)))
        return self._branch(li, *self._noise_bias(vds, vsb))

    def _branch(self, li, j, b):
        key = (li, j, b)
        if key in self._branches:
            return self._branches[key]
        nz = self._noise_at(li, j, b)
        g = nz["gm_id"]
        k0 = int(np.argmax(g))
        # the pfets' gm/ID rises again over some tens of mV in moderate inversion (the card's); as vgs_for_gm_id
        # answers the lowest VGS there, the branch keeps only the points below every point before them
        before = np.minimum.accumulate(np.concatenate([[np.inf], g[k0:-1]]))
        keep = k0 + np.flatnonzero(g[k0:] < before)
        if keep.size < 2:
            raise Uncharacterised(f"{self.name} L = {self.l_um[li]:g} um, {self._bias_text(nz)}: the noise "
                                  f"sub-grid's gm/ID does not fall with VGS "
                                  f"({', '.join(f'{v:.4g}' for v in g)} /V) in {self.path}")
        out = {k: (v if k in ("f_hz", "vds_v", "vsb_v") else v[keep]) for k, v in nz.items()}
        self._branches[key] = out
        return out

    def _bias_text(self, nz):
        return f"{self._vds} = {nz['vds_v']:g} V, {self._vsb} = {nz['vsb_v']:g} V"

    def noise_fit(self, l_um, gm_id, id_a=None, vds=0.9, vsb=0.0, inside=False):
        """The noise fit at (L on the grid, gm/ID in 1/V) and a bias, bilinear between the sub-grid's biases.

        At each of the four sub-grid biases around (vds, vsb) the fit is read on that bias's falling branch
        (`noise_branch`; below its greatest gm/ID the pfet's leakage lifts gm/ID again at some corners):
        thermal_g and flicker_alpha linear in gm/ID between the two points that bracket it, and
        flicker_k (A^2 Hz^alpha-1 per finger) log-log in ID between the two points whose currents bracket id_a
        (A a finger; without it, at the branch's own current for that gm/ID, log-linear in gm/ID). Flicker
        follows the finger's current, not its gm/ID (K grows about as ID^1.9). The four are then blended
        bilinearly in VDS and VSB, thermal_g and alpha linear, log(flicker_k) linear. A VDS or VSB past the
        sub-grid's axis is held at its end and not refused; a gm/ID or a current outside the branch of any bias
        that carries weight is refused (Uncharacterised), as is a branch of fewer than two points or whose
        current does not rise strictly as VGS rises.

        Arguments broadcast, each point with its own bias; scalars give floats. inside=True returns
        (fit, inside) instead of refusing: inside is False where a point leaves a branch, and there the fit is
        read at the nearest gm/ID and current the branch holds.
        """
        li = int(self._l_index(float(l_um)))
        args = [gm_id, vds, vsb] + ([] if id_a is None else [id_a])
        arrs = np.broadcast_arrays(*(np.asarray(v, float) for v in args))
        shape = arrs[0].shape
        x, vd, vb = (v.ravel() for v in arrs[:3])
        cur = None if id_a is None else arrs[3].ravel()
        bad = ~(np.isfinite(vd) & np.isfinite(vb))
        if bad.any():
            raise Uncharacterised(f"{self.name}: noise asked at {self._vds} = {float(vd[bad][0])} V, {self._vsb} = "
                                  f"{float(vb[bad][0])} V")
        j, u = _bracket(self.noise_vds_v, vd)
        b, t = _bracket(self.noise_vsb_v, vb)
        acc = {k: np.zeros(x.size) for k in ("thermal_g", "flicker_alpha", "log_k")}
        ok = np.ones(x.size, bool)
        for jj, bb, w in ((j, b, (1 - u) * (1 - t)), (j + 1, b, u * (1 - t)), (j, b + 1, (1 - u) * t),
                          (j + 1, b + 1, u * t)):
            use = w > 0
            for cj, cb in sorted(set(zip(jj[use].tolist(), bb[use].tolist()))):
                sel = use & (jj == cj) & (bb == cb)
                part, fine = self._corner(li, cj, cb, x[sel], None if cur is None else cur[sel], inside)
                ok[sel] &= fine
                for k in acc:
                    acc[k][sel] += w[sel] * part[k]
        out = {"thermal_g": acc["thermal_g"], "flicker_alpha": acc["flicker_alpha"],
               "flicker_k": np.exp(acc["log_k"]), "gm_id": x}
        out = {k: (float(v[0]) if shape == () else v.reshape(shape)) for k, v in out.items()}
        if inside:
            return out, (bool(ok[0]) if shape == () else ok.reshape(shape))
        return out

    def _corner(self, li, j, b, x, cur, hold):
        """The fit on the branch of one sub-grid bias at gm/ID x (and currents cur): values and inside mask."""
        nz = self._branch(li, j, b)
        g = nz["gm_id"]
        lo, hi = float(g[-1]), float(g[0])
        fine = (x >= lo) & (x <= hi)
        where = f"{self.name} L = {self.l_um[li]:g} um, {self._bias_text(nz)}"
        if not hold and not fine.all():
            v = float(x[~fine][0])
            near = hi if v > hi else lo
            raise Uncharacterised(f"{where}: gm/ID = {v:.6g} /V is outside the noise sub-grid ({lo:.6g} to "
                                  f"{hi:.6g} /V); nearest characterised gm/ID = {near:.6g} /V")
        x = np.clip(x, lo, hi)
        out = {"thermal_g": np.interp(-x, -g, nz["thermal_g"]),
               "flicker_alpha": np.interp(-x, -g, nz["flicker_alpha"]),
               "log_k": np.interp(-x, -g, np.log(nz["flicker_k"]))}
        if cur is not None:
            ids = nz["id_a"]
            if not np.all(np.diff(ids) > 0):
                raise Uncharacterised(f"{where}: the noise sub-grid's current does not rise strictly with VGS in "
                                      f"{self.path}")
            in_id = (cur >= ids[0]) & (cur <= ids[-1])
            if not hold and not in_id.all():
                v = float(cur[~in_id][0])
                near = ids[0] if v < ids[0] else ids[-1]
                raise Uncharacterised(f"{where}: ID = {v:.6g} A a finger is outside the noise sub-grid "
                                      f"({ids[0]:.6g} to {ids[-1]:.6g} A); nearest characterised ID = {near:.6g} A")
            fine &= in_id
            out["log_k"] = np.interp(np.log(np.clip(cur, ids[0], ids[-1])), np.log(ids), np.log(nz["flicker_k"]))
        return out, fine


def _bracket(axis, x):
    """Lower index and upper weight of each x on a rising axis, x held at the axis's ends."""
    x = np.clip(x, axis[0], axis[-1])
    if axis.size == 1:
        return np.zeros(x.size, int), np.zeros(x.size)
    k = np.clip(np.searchsorted(axis, x, side="right") - 1, 0, axis.size - 2)
    return k, np.clip((x - axis[k]) / (axis[k + 1] - axis[k]), 0.0, 1.0)
