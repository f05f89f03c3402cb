"""The design record (design.toml): devices with their pins, read and checked.

SI units are not used here: the record keeps the kit's own units (um), as the netlists do.
"""
import tomllib
from pathlib import Path

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt")
RES_MODELS = ("sky130_fd_pr__res_xhigh_po_0p35", "sky130_fd_pr__res_xhigh_po_0p69",
              "sky130_fd_pr__res_xhigh_po_1p41")
RES_WIDTH_UM = {"sky130_fd_pr__res_xhigh_po_0p35": 0.35, "sky130_fd_pr__res_xhigh_po_0p69": 0.69,
                "sky130_fd_pr__res_xhigh_po_1p41": 1.41}
LVT_PFET = "sky130_fd_pr__pfet_01v8_lvt"
LVT_L_MIN_UM = 0.35      # the kit's lvt pfet model bins start at lmin = 0.35 um
L_GRID_UM = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
MOS_PINS = ("d", "g", "s", "b")
RES_PINS = ("p", "n", "b")
POINT_COLUMNS = "ad, ugb_mhz, tail_ua[, noise_nv where judged]"     # the record's [points] rows


class DesignError(ValueError):
    """A design record that cannot be read or breaks a rule of the plan."""


def load(path):
    """Read a design.toml into a dict; raise DesignError naming the file and the fault."""
    path = Path(path)
    try:
        rec = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design record") from None
    except tomllib.TOMLDecodeError as err:
        raise DesignError(f"{path}: not TOML: {err}") from None
    check(rec, str(path))
    return rec


def check(rec, where="design"):
    cell = rec.get("cell")
    if not isinstance(cell, dict) or "name" not in cell or "ports" not in cell:
        raise DesignError(f"{where}: [cell] with name and ports is missing")
    if float(cell.get("finger_w_um", 0)) <= 0:
        raise DesignError(f"{where}: [cell] finger_w_um must be positive")
    devs = rec.get("device")
    if not devs:
        raise DesignError(f"{where}: no [[device]]")
    names = set()
    for dev in devs:
        name = dev.get("name", "?")
        if name in names:
            raise DesignError(f"{where}: device {name} twice")
        names.add(name)
        model = dev.get("model")
        pins = dev.get("pins", {})
        for key in ("l_um", "w_um"):
            if key in dev and (isinstance(dev[key], bool) or not isinstance(dev[key], (int, float))):
                raise DesignError(f"{where}: {name} {key} must be a number, not {dev[key]!r}")
        for key in ("nf", "segments"):
            if key in dev and (isinstance(dev[key], bool) or not isinstance(dev[key], int)):
                raise DesignError(f"{where}: {name} {key} must be a whole number, not {dev[key]!r}")
        if not isinstance(pins, dict) or not all(isinstance(v, str) and v for v in pins.values()):
            raise DesignError(f"{where}: {name} pins must map each pin to a net name")
        if model in MOS_MODELS:
            if tuple(sorted(pins)) != tuple(sorted(MOS_PINS)):
                raise DesignError(f"{where}: {name} needs pins d g s b")
            if not any(abs(dev.get("l_um", -1) - l) < 1e-9 for l in L_GRID_UM):
                raise DesignError(f"{where}: {name} l_um={dev.get('l_um')} is not on the L grid {L_GRID_UM}")
            if int(dev.get("nf", 0)) < 1:
                raise DesignError(f"{where}: {name} needs nf >= 1")
            if model == LVT_PFET and float(dev["l_um"]) < LVT_L_MIN_UM:
                raise DesignError(f"{where}: {name} l_um={dev['l_um']}: the kit's {model} is binned from "
                                  f"L {LVT_L_MIN_UM} um")
        elif model in RES_MODELS:
            if tuple(sorted(pins)) != tuple(sorted(RES_PINS)):
                raise DesignError(f"{where}: {name} needs pins p n b")
            if abs(dev.get("w_um", -1) - RES_WIDTH_UM[model]) > 1e-9:
                raise DesignError(f"{where}: {name} w_um must be {RES_WIDTH_UM[model]} for {model}")
            # 0.51 um: the kit's Magic generator draws a body 0.16 um shorter than l, and P+ poly.1a wants 0.35 um.
            if float(dev.get("l_um", 0)) < 0.51 or int(dev.get("segments", 0)) < 1:
                raise DesignError(f"{where}: {name} needs l_um >= 0.51 (drawable) and segments >= 1")
        else:
            raise DesignError(f"{where}: {name} has model {model!r}, not one of the kit devices tensyn draws")
    return rec


def devices(rec, role_prefix=""):
    return [d for d in rec["device"] if d.get("role", "").startswith(role_prefix)]


def by_role(rec, role):
    found = [d for d in rec["device"] if d.get("role") == role]
    if len(found) != 1:
        raise DesignError(f"design: expected one device with role {role}, found {len(found)}")
    return found[0]


def width_um(rec, dev):
    """Total gate width of a MOS device: nf fingers of finger_w_um."""
    return int(dev["nf"]) * float(rec["cell"]["finger_w_um"])


def elements(rec):
    """The flat list of kit instances that the schematic and the layout both draw.

    A MOS device is one instance of nf fingers (W = nf * finger_w_um). A resistor of n segments is n
    instances of l_um each in series, p -> NAME_1 -> ... -> n, since the layout draws n separate bodies.
    Each element: dict(name, model, pins (ordered dict of pin -> net), params (dict of kit parameters)).
    """
    fw = float(rec["cell"]["finger_w_um"])
    out = []
    for dev in rec["device"]:
        p = dev["pins"]
        if dev["model"] in MOS_MODELS:
            out.append({"name": dev["name"], "model": dev["model"], "device": dev["name"],
                        "pins": {k: p[k] for k in MOS_PINS},
                        "params": {"L": float(dev["l_um"]), "W": int(dev["nf"]) * fw, "nf": int(dev["nf"])}})
        else:
            n = int(dev["segments"])
            nets = [p["p"]] + [f"{dev['name'].lower()}_{i}" for i in range(1, n)] + [p["n"]]
            for i in range(n):
                out.append({"name": f"{dev['name']}_{i + 1}", "model": dev["model"], "device": dev["name"],
                            "pins": {"p": nets[i], "n": nets[i + 1], "b": p["b"]},
                            "params": {"L": float(dev["l_um"]), "W": float(dev["w_um"])}})
    return out
