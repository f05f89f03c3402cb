"""Bench decks of benches/ made runnable outside sign-off, for the project's own cross-checks.

`instance(deck, netlist, corner, temp_c, params)` puts the kit library, the temperature, the corner's
parameters (vdd, cload) and the DUT netlist after the title line, and replaces $ROOT by the project's root.
"""
from pathlib import Path

from tensyn import ngspice

ROOT = Path(__file__).resolve().parent.parent


def instance(deck_path, netlist_path, corner="tt", temp_c=27, params=None):
    params = {"vdd": 1.8, "cload": 0.5e-12, **(params or {})}
    text = Path(deck_path).read_text()
    if not text.strip():
        raise ngspice.NgspiceError(f"{deck_path}: empty deck")
    title, _, body = text.partition("\n")
    lines = [title, *ngspice.header(corner, temp_c)]
    lines.append(".param " + " ".join(f"{k}={v:g}" for k, v in params.items()))
    lines.append(f".include {Path(netlist_path).resolve()}")
    return "\n".join(lines) + "\n" + body.replace("$ROOT", str(ROOT))
