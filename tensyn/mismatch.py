# --------------------------------------------------------------------------------------------------------------
# mismatch.py  input offset sigma from the kit's matching constants
# --------------------------------------------------------------------------------------------------------------
import functools
import re
from pathlib import Path

import numpy as np

MODELS = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")


class MismatchError(ValueError):
    pass


def _folder(folder):
    if folder is not None:
        return Path(folder)
    from tensyn import ngspice
    return ngspice.kit_library().parent / "continuous"


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise MismatchError(f"{path}: cannot be read ({err.strerror})") from None


@functools.lru_cache(maxsize=None)
def constant(model, folder=None):
    """A_VT of sky130_fd_pr__<model> in V um: sw_mm_vth0_... of models_global.spice, the sigma of one
    device's VT shift at W L = 1 um^2."""
    if model not in MODELS:
        raise MismatchError(f"no matching constant is read for {model!r} (known: {', '.join(MODELS)})")
    path = _folder(folder) / "models_global.spice"
    m = re.search(rf"^\+\s*sw_mm_vth0_sky130_fd_pr__{model}\s*=\s*([-+0-9.eE]+)\s*(;|$)", _read(path), re.M)
    if m is None:
        raise MismatchError(f"{path}: no matching constant sw_mm_vth0_sky130_fd_pr__{model}")
    value = float(m[1])
    if not value > 0:
        raise MismatchError(f"{path}: sw_mm_vth0_sky130_fd_pr__{model} = {value:g} is not a sigma")
    return value


# nfet_01v8 scales its whole VT shift, mismatch included, by three geometry terms; the pfets scale only the
# corner's shift, so their mismatch takes none
GEOMETRY = re.compile(r"delvto\s*=\s*\{swx_vth\*\(([0-9.eE]+)\*([0-9.eE]+)/l\+([0-9.eE]+)\)"
                      r"\*\(([0-9.eE]+)\*([0-9.eE]+)/w\+([0-9.eE]+)\)"
                      r"\*\(([0-9.eE]+)\*([0-9.eE]+)/\(w\*l\)\+([0-9.eE]+)\)\}")


@functools.lru_cache(maxsize=None)
def geometry_terms(model, folder=None):
    """((a, b, c) for l, for w, for w l): the factor (a b / x + c) of each, or None where the model's mismatch
    is not scaled."""
    if model != "nfet_01v8":
        return None
    path = _folder(folder) / "models_fet.spice"
    text = _read(path)
    start = text.find(".subckt  sky130_fd_pr__nfet_01v8  ")
    if start < 0:
        start = text.find(".subckt sky130_fd_pr__nfet_01v8 ")
    if start < 0:
        raise MismatchError(f"{path}: no subcircuit sky130_fd_pr__nfet_01v8")
    m = GEOMETRY.search(text, start, text.find(".ends", start))
    if m is None:
        raise MismatchError(f"{path}: the delvto line of sky130_fd_pr__nfet_01v8 does not read as three geometry "
                            f"terms")
    v = [float(x) for x in m.groups()]
    return (v[0:3], v[3:6], v[6:9])


def sigma_vt(model, l_um, w_um, count=1, folder=None):
    """Sigma of the VT of `count` equal devices of W w_um, L l_um in parallel, V (each drawn on its own)."""
    l_um, w_um, count = float(l_um), float(w_um), np.asarray(count, float)
    if not (l_um > 0 and w_um > 0 and np.all(count >= 1)):
        raise MismatchError(f"{model}: L {l_um:g} um, W {w_um:g} um, {count} devices is no device")
    s = constant(model, folder) / np.sqrt(l_um * w_um * count)
    terms = geometry_terms(model, folder)
    if terms:
        (a, b, c), (d, e, f), (g, h, i) = terms
        s *= (a * b / l_um + c) * (d * e / w_um + f) * (g * h / (w_um * l_um) + i)
    return s


def offset_sigma(pair, load, gm_ratio, finger_w_um=2.0, folder=None):
    """Input offset sigma of the five-transistor stage, V: each of pair and load {"model", "l_um", "nf"} (one
    side; the layout draws each finger as its own device), gm_ratio = gm_load / gm_pair. The tail and the bias
    are left out."""
    sp = sigma_vt(pair["model"], pair["l_um"], finger_w_um, pair["nf"], folder)
    sl = sigma_vt(load["model"], load["l_um"], finger_w_um, load["nf"], folder)
    return np.sqrt(2 * sp ** 2 + 2 * (sl * np.asarray(gm_ratio, float)) ** 2)
