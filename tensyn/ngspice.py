"""The one way tensyn runs ngspice: through spicelib, in a run folder of its own, one thread, the kit's library.

Every run gets `.spiceinit` with `set ngbehavior=hsa` and `set num_threads=1`. A run that fails, prints an
error, or does not print a requested figure raises NgspiceError; nothing reads as zero.
"""
import os
import re
import shutil
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

CORNERS = ("tt", "ss", "ff", "sf", "fs")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(?:Error|ERROR|Fatal)\b|\bfailed!?\s*$|no such vector|simulation\(s\) aborted", re.M)


class NgspiceError(RuntimeError):
    """An ngspice run that did not give what was asked."""


def kit_library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise NgspiceError(f"kit library not found: {lib}")
    return lib


def header(corner, temp_c):
    """Lines that load the kit at a process corner and set the temperature."""
    if corner not in CORNERS:
        raise NgspiceError(f"corner {corner!r} is not one of {CORNERS}")
    return [f".lib {kit_library()} {corner}", f".temp {float(temp_c):g}"]


def parse_figures(text):
    """Every 'name = number' line of an ngspice log, in order; a name printed twice keeps a list."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            out.setdefault(m.group(1), []).append(float(m.group(2)))
    return out


def run_log(deck_text, folder, name="deck"):
    """Run one deck in `folder` (emptied first) and return its log; raise NgspiceError on any failure."""
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    rc = NGspiceSimulator.run(deck.name, cwd=folder, exe_log=True)
    log = ""
    for cand in (folder / f"{name}.log", folder / f"{name}.exe.log"):
        if cand.is_file():
            log += cand.read_text(errors="replace")
    for raw in folder.glob("*.raw"):
        raw.unlink()
    if rc != 0:
        raise NgspiceError(f"ngspice exited {rc} on {deck}; see {folder}")
    bad = ERROR.search(log)
    if bad:
        line = log[bad.start():].splitlines()[0]
        raise NgspiceError(f"ngspice reported an error on {deck}: {line.strip()}")
    return log


def run(deck_text, folder, figures, name="deck"):
    """Run one deck in `folder` (emptied first) and return {figure: value} for each name in `figures`.

    Raises NgspiceError when ngspice is missing, exits non-zero, logs an error, or leaves a figure out.
    """
    deck = Path(folder) / f"{name}.sp"
    found = parse_figures(run_log(deck_text, folder, name))
    out = {}
    for fig in figures:
        if fig not in found:
            raise NgspiceError(f"{deck}: figure {fig} was not printed")
        vals = found[fig]
        out[fig] = vals[0] if len(vals) == 1 else vals
    return out
