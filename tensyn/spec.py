"""The input specification (spec.toml): figures with their units in their names, checked, with clear refusals.

Required: power_uw (uW, the most power), ad (V/V, the least gain), ugb_mhz (MHz, the least UGB), noise_nv
(nV/rtHz, the most input-referred noise at noise_freq_mhz), cl_pf (pF, the load).
Optional, with their defaults: noise_freq_mhz 10, vcm_v 0.95, vdd_v 1.8, corner "tt", temp_c 27 (the table set
that nominal sizing reads). A block with its bias gives tail_nominal_ua and spare_nominal_ua together (the
specification's intent for the tail and each spare branch, design review DR13); then the sizing draws the
reference too (tensyn/bias.py), and the power counts it; area_um2 (um^2, the most drawn area) is then
held on the floorplan's arithmetic. offset_mv (mV) is the input offset sigma that the sizing holds from the
kit's matching constants (tensyn/mismatch.py), where given. [margins] ad, ugb, noise, area are fractions that
the sizing holds beyond the limits; area is 0 if absent, and the sizing sets ad, ugb and noise where they are
absent (`tensyn size --margin`).

A number is a plain TOML number in the unit its name carries; a string such as "100uW" is refused, as are a
missing field, an unknown field, a value of zero or below, and a corner or temperature that the tables do not
have. Every refusal is one line that names the field.
"""
import math
import tomllib
from pathlib import Path

REQUIRED = ("power_uw", "ad", "ugb_mhz", "noise_nv", "cl_pf")
DEFAULTS = {"noise_freq_mhz": 10.0, "vcm_v": 0.95, "vdd_v": 1.8}
BIAS = ("tail_nominal_ua", "spare_nominal_ua")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS_C = (-40, 27, 125)
MARGINS = ("ad", "ugb", "noise", "area")


class SpecError(ValueError):
    """A specification that cannot be sized as written."""


def _number(where, key, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where}: {key} = {value!r} is not a number (write a plain number; the unit is in the "
                        f"name)")
    value = float(value)
    if not math.isfinite(value):
        raise SpecError(f"{where}: {key} = {value!r} is not a finite number")
    if positive and value <= 0:
        raise SpecError(f"{where}: {key} = {value:g} must be above zero")
    return value


def check(raw, where="spec"):
    """A checked specification dict (floats in the units of their names) from a parsed TOML table."""
    if not isinstance(raw, dict):
        raise SpecError(f"{where}: not a table of figures")
    known = set(REQUIRED) | set(DEFAULTS) | set(BIAS) | {"corner", "temp_c", "margins", "area_um2", "offset_mv"}
    extra = sorted(set(raw) - known)
    if extra:
        raise SpecError(f"{where}: unknown field {extra[0]} (known: {', '.join(sorted(known))})")
    out = {}
    for key in REQUIRED:
        if key not in raw:
            raise SpecError(f"{where}: {key} is missing")
        out[key] = _number(where, key, raw[key])
    for key, default in DEFAULTS.items():
        out[key] = _number(where, key, raw.get(key, default))
    given = [k for k in BIAS if k in raw]
    if given and len(given) != len(BIAS):
        missing = [k for k in BIAS if k not in raw][0]
        raise SpecError(f"{where}: {missing} is missing ({given[0]} is given; the bias needs both)")
    for key in given:
        out[key] = _number(where, key, raw[key])
    out["bias"] = bool(given)
    out["area_um2"] = _number(where, "area_um2", raw["area_um2"]) if "area_um2" in raw else None
    out["offset_mv"] = _number(where, "offset_mv", raw["offset_mv"]) if "offset_mv" in raw else None
    corner = raw.get("corner", "tt")
    if corner not in CORNERS:
        raise SpecError(f"{where}: corner = {corner!r} is not one of {', '.join(CORNERS)}")
    out["corner"] = corner
    temp = _number(where, "temp_c", raw.get("temp_c", 27), positive=False)
    if temp not in TEMPS_C:
        raise SpecError(f"{where}: temp_c = {temp:g} is not one of {', '.join(map(str, TEMPS_C))} C")
    out["temp_c"] = int(temp)
    margins = raw.get("margins", {})
    if not isinstance(margins, dict):
        raise SpecError(f"{where}: [margins] must be a table")
    for key in margins:
        if key not in MARGINS:
            raise SpecError(f"{where}: unknown field margins.{key} (known: {', '.join(MARGINS)})")
    out["margins"] = {}
    out["margins_given"] = tuple(k for k in MARGINS if k in margins)
    for key in MARGINS:
        m = _number(where, f"margins.{key}", margins.get(key, 0.0), positive=False)
        if not 0 <= m < 1:
            raise SpecError(f"{where}: margins.{key} = {m:g} must lie in [0, 1)")
        out["margins"][key] = m
    if not 0 < out["vcm_v"] < out["vdd_v"]:
        raise SpecError(f"{where}: vcm_v = {out['vcm_v']:g} must lie between 0 and vdd_v = {out['vdd_v']:g}")
    return out


def load(path):
    """Read and check spec.toml; raise SpecError naming the file and the field."""
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise SpecError(f"{path}: no such specification") from None
    except UnicodeDecodeError:
        raise SpecError(f"{path}: not UTF-8 text") from None
    except OSError as err:
        raise SpecError(f"{path}: cannot be read ({err.strerror})") from None
    except tomllib.TOMLDecodeError as err:
        raise SpecError(f"{path}: not TOML: {err}") from None
    return check(raw, str(path))


def targets(s):
    """The figures the sizing aims at: the limits with the margins (Ad and UGB raised, noise lowered), SI."""
    m = s["margins"]
    return {"ad": s["ad"] * (1 + m["ad"]), "ugb_hz": s["ugb_mhz"] * 1e6 * (1 + m["ugb"]),
            "irn_v": s["noise_nv"] * 1e-9 * (1 - m["noise"]),
            "area_um2": None if s["area_um2"] is None else s["area_um2"] * (1 - m["area"]),
            "offset_v": None if s.get("offset_mv") is None else s["offset_mv"] * 1e-3}
