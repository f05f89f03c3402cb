# --------------------------------------------------------------------------------------------------------------
# ngspice.py  the one ngspice runner
# --------------------------------------------------------------------------------------------------------------
import os
import re
import shutil
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

# spicelib passes -D ngbehavior=kiltpsa by default; the kit's models want HSPICE compatibility (hsa), which the
# run folder's .spiceinit sets too, so the command line says the same.
NGspiceSimulator.set_compatibility_mode("hsa")

CORNERS = ("tt", "ss", "ff", "sf", "fs")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(?:Error|ERROR|Fatal)\b|\bfailed!?\s*$|no such vector|simulation\(s\) aborted", re.M)
# ngspice runs on past a line, model or model parameter it cannot use, and then simulates another circuit
# than the deck's, so each of these warnings is an error here.
DROPPED = re.compile(r"^.*(?:\bignored\b|\bcan'?t find model\b|\bcannot find model\b|\bnot a valid\b).*$",
                     re.M | re.I)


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


def _run_in(deck_text, folder, name, keep_raw=False):
    """Run one deck in `folder` (emptied first); return the log. Raw files are deleted unless keep_raw."""
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    deck = (folder / f"{name}.sp").resolve()
    deck.write_text(deck_text)
    try:
        # an absolute deck path: spicelib writes NAME.log and NAME.exe.log beside the deck, not in the cwd
        rc = NGspiceSimulator.run(deck, cwd=deck.parent, exe_log=True)
        logs = [deck.with_suffix(".log"), deck.with_suffix(".exe.log")]
        absent = [str(p.name) for p in logs if not p.is_file()]
        if absent:
            raise NgspiceError(f"ngspice left no log {', '.join(absent)} for {deck} (exit {rc}); see {folder}")
        log = "".join(p.read_text(errors="replace") for p in logs)
        bad = ERROR.search(log)
        first = log[bad.start():].splitlines()[0].strip() if bad else ""
        drop = DROPPED.search(log)
        dropped = drop.group(0).strip() if drop else ""
        if rc != 0:
            said = "; ".join(s for s in (first, dropped) if s)
            raise NgspiceError(f"ngspice exited {rc} on {deck}" + (f": {said}" if said else "") + f"; see {folder}")
        if bad:
            raise NgspiceError(f"ngspice reported an error on {deck}: {first}")
        if drop:
            raise NgspiceError(f"ngspice dropped part of {deck} with a warning: {dropped}")
        return log
    except BaseException:
        keep_raw = False
        raise
    finally:
        if not keep_raw:
            for raw in folder.glob("*.raw"):
                raw.unlink()


def _pick(log, figures, deck, lists=()):
    """{figure: value} for each of `figures`, each printed exactly once, and {figure: [values]} for each of
    `lists`, the figures a deck prints once a run of its own (the bias bench's loop drops)."""
    found = parse_figures(log)
    out = {}
    for fig in (*figures, *lists):
        if fig not in found:
            raise NgspiceError(f"{deck}: figure {fig} was not printed")
        vals = found[fig]
        if fig in lists:
            out[fig] = vals
        elif len(vals) > 1:
            raise NgspiceError(f"{deck}: figure {fig} was printed {len(vals)} times ({vals}); one value is read")
        else:
            out[fig] = vals[0]
    return out


def run_log(deck_text, folder, name="deck"):
    """Run one deck in `folder` (emptied first) and return its log; raise NgspiceError on any failure."""
    return _run_in(deck_text, folder, name)


def run(deck_text, folder, figures, name="deck", lists=()):
    """Run one deck in `folder` (emptied first) and return {figure: value} for each name in `figures`, and
    {figure: [values]} for each name in `lists`.

    Raises NgspiceError when ngspice is missing, exits non-zero, logs an error, leaves a figure out, or prints
    one of `figures` more than once.
    """
    return _pick(_run_in(deck_text, folder, name), figures, Path(folder) / f"{name}.sp", lists)


# --- table sweep runs ----------------------------------------------------------------------------------

KIT_INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"?)([^\"\s]+)\2(?:\s+(\S+))?", re.I)


def version():
    """The ngspice on PATH as it names itself (e.g. 'ngspice-45'); raises NgspiceError when it cannot say."""
    import subprocess
    exe = shutil.which("ngspice")
    if exe is None:
        raise NgspiceError("ngspice is not on PATH")
    out = subprocess.run([exe, "-v"], capture_output=True, text=True, check=False).stdout
    m = re.search(r"\bngspice-(\S+)", out)
    if not m:
        raise NgspiceError(f"`ngspice -v` printed no version: {out.strip()[:200]!r}")
    return f"ngspice-{m.group(1)}"


def library_files(corner):
    """The files a deck with `.lib <combined library> <corner>` reads: the library, then every .include and
    `.lib file section` reached from the corner's section, recursively, in the order first met."""
    lib = kit_library()
    if corner not in CORNERS:
        raise NgspiceError(f"corner {corner!r} is not one of {CORNERS}")
    seen = [lib.resolve()]

    def walk(path, section):
        lines = path.read_text(errors="replace").splitlines()
        if section is not None:
            start = [i for i, ln in enumerate(lines) if re.match(rf"^\s*\.lib\s+{re.escape(section)}\s*$", ln, re.I)]
            end = [i for i, ln in enumerate(lines) if re.match(rf"^\s*\.endl\s+{re.escape(section)}\s*$", ln, re.I)]
            if len(start) != 1 or not end or end[-1] < start[0]:
                raise NgspiceError(f"{path}: no single section `.lib {section}` ... `.endl {section}`")
            lines = lines[start[0] + 1:min(e for e in end if e > start[0])]
        for line in lines:
            m = KIT_INCLUDE.match(line)
            if not m:
                continue
            kind, target, sub = m.group(1).lower(), m.group(3), m.group(4)
            if kind == "lib" and sub is None:
                continue                      # a section header inside an included file, not a file
            target = (path.parent / target).resolve()
            if not target.is_file():
                raise NgspiceError(f"{path}: includes {target}, which is not there")
            if target in seen:
                continue
            seen.append(target)
            walk(target, sub if kind == "lib" else None)

    walk(lib.resolve(), corner)
    return seen


def _raw_key(name):
    """A raw file's vector name as the deck wrote it: lower case, and a device parameter that spicelib reads
    back as i(@dev[p]) or v(@dev[p]) (after the vector's type) named @dev[p] again."""
    name = name.lower()
    m = re.match(r"^[iv]\((@.*)\)$", name)
    return m.group(1) if m else name


def run_raw(deck_text, folder, figures, raw_names, name="deck"):
    """Run one deck in `folder` (emptied first) as run() does, and read the raw files it writes.

    `raw_names` are files the deck writes with `write` (several plots in one file with `set appendwrite`).
    Returns (figures, raws): figures as run() gives them, raws {raw_name: [plot, ...]} with each plot a dict
    {trace name (lower case, see _raw_key): numpy array}. Every raw file in the folder is deleted once read, and also when the
    run fails. Raises NgspiceError as run() does, and when a raw file is missing or unreadable.
    """
    import numpy as np
    from spicelib import RawRead

    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = _run_in(deck_text, folder, name, keep_raw=True)
    try:
        out = _pick(log, figures, deck)
        raws = {}
        for raw_name in raw_names:
            path = folder / raw_name
            if not path.is_file():
                raise NgspiceError(f"{deck}: raw file {raw_name} was not written")
            try:
                rr = RawRead(str(path), verbose=False)
                plots = []
                for plot in rr.plots:
                    plots.append({_raw_key(n): np.asarray(plot.get_trace(n).get_wave(), dtype=float)
                                  for n in plot.get_trace_names()})
            except Exception as err:          # spicelib raises several kinds on a truncated or garbled file
                raise NgspiceError(f"{path}: unreadable raw file ({type(err).__name__}: {err})") from None
            path.unlink()
            raws[raw_name] = plots
        return out, raws
    finally:
        for raw in folder.glob("*.raw"):
            raw.unlink()
