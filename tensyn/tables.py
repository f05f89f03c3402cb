"""gm/ID tables swept from the kit in ngspice, and the lookup that refuses what was not swept.

The sweep itself (ngspice decks, one process per corner, temperature and device) is in `tensyn/sweep.py`;
this module holds the stored format, reading and writing a set, and the lookup.

## A set: build/tables/<corner>_<temp>/ (temp written as an integer, e.g. tt_27, ss_-40)

`<device>.npz`, device in DEVICES, one finger of `finger_w_um` (manifest), arrays float32 unless said:
  l_um (nL,)  vgs_v (nVGS,)  vds_v (nVDS,)  vsb_v (nVSB,)            axes (float64)
  id_a, gm_s, gds_s, gmb_s, cgg_f, cgs_f, cgd_f, vth_v, vdsat_v     shape (nL, nVSB, nVDS, nVGS)
For the pfet every axis and quantity is a magnitude (VSG, VSD, VBS; |ID|, |cgs| ...), so both devices read
alike. Capacitances are stored positive.
Noise on a sub-grid at vds = noise_vds_v, vsb = 0:
  noise_f_hz (nF,) float64, noise_vgs_v (nL, nN), noise_sid_a2hz (nL, nN, nF) drain-current noise,
  noise_gm_s (nL, nN), noise_id_a (nL, nN), and the fit S_id(f) = (8/3) k T g gm + K / f**alpha:
  thermal_g (nL, nN) (1 gives the thesis's 2/3 factor), flicker_k (nL, nN), flicker_alpha (nL, nN).

`res_xhigh_po.npz`: w_um (nW,), rsh_ohm (nW,) body ohms per square (of drawn width), rhead_ohm (nW,) ohms
of each end, at the set's temperature.

`manifest.json`: the request (corner, temp_c, finger_w_um, axes, devices, res widths, noise frequencies and
sub-grid) and the facts (model library path and sha256, ngspice version, format). A set whose manifest
differs from the request is rebuilt, never reused.
"""
import json
from pathlib import Path

import numpy as np

from tensyn.design import L_GRID_UM

FORMAT = 1
DEVICES = ("nfet_01v8", "pfet_01v8")
MODEL_OF = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS_C = (-40, 27, 125)
FINGER_W_UM = 2.0
VGS_V = np.round(np.arange(0, 181) * 0.01, 6)             # 0 to 1.8 V by 10 mV
VDS_V = np.round(0.05 + np.arange(0, 36) * 0.05, 6)       # 0.05 to 1.8 V by 50 mV
VSB_V = np.array([0.0, 0.05, 0.1, 0.2, 0.3, 0.45, 0.6])
RES_WIDTHS_UM = (0.35, 0.69, 1.41)
NOISE_F_HZ = (10.0, 1e3, 1e5, 1e7)
QUANTITIES = ("id_a", "gm_s", "gds_s", "gmb_s", "cgg_f", "cgs_f", "cgd_f", "vth_v", "vdsat_v")
ROOT = Path("build/tables")


class Uncharacterised(LookupError):
    """A query outside what the tables hold: names the region asked for and the nearest characterised one."""


def set_name(corner, temp_c):
    return f"{corner}_{int(round(temp_c))}"


def set_dir(corner, temp_c, root=ROOT):
    return Path(root) / set_name(corner, temp_c)


def request(corner, temp_c):
    """The manifest's request part for one set: what a built set must match to be reused."""
    return {
        "format": FORMAT,
        "corner": corner,
        "temp_c": int(round(temp_c)),
        "finger_w_um": FINGER_W_UM,
        "l_um": list(L_GRID_UM),
        "vgs_v": [float(VGS_V[0]), float(VGS_V[-1]), len(VGS_V)],
        "vds_v": [float(VDS_V[0]), float(VDS_V[-1]), len(VDS_V)],
        "vsb_v": [float(v) for v in VSB_V],
        "devices": list(DEVICES),
        "res_widths_um": list(RES_WIDTHS_UM),
        "noise_f_hz": list(NOISE_F_HZ),
    }


def read_manifest(folder):
    path = Path(folder) / "manifest.json"
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        return None
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise Uncharacterised(f"{path}: garbled manifest ({err}); rebuild the set with `tensyn tables`") from None
