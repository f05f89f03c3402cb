"""Views of a design: xschem schematic and symbol from design.toml, xschem's netlist of them, bench parameters.

`tensyn views designs/ota5t --out build/views` writes, into the output folder:
  ota5t.sch           the schematic: one kit symbol per element of design.elements(), wired by net labels
  ota5t.sym           the symbol: a box with the record's ports as pins, in the record's order
  ota5t.spice         xschem's netlist of ota5t.sch (.subckt with the ports), its sch_path line replaced
  ota5t_params.spice  the bench intent of spec.toml (vcm, tail and spare nominal currents) as .param lines
Every file says in its first line that it is generated, with the command. Nothing in them depends on the
checkout path, the day or the user, so a committed copy equals a fresh build byte for byte.

All four are made in a scratch folder and checked (the netlist against the record, element by element);
only then are they written to temporary names in the output folder and renamed. A step that fails writes
nothing and says why.
"""
import fcntl
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from tensyn import design

KIT = "sky130A"
XSCHEM_HEADER = "xschem version=3.4.7 file_version=1.2"  # the v record's tokens, as xschem 3.4.7 saves them
SYMBOL_OF_MODEL = {
    "sky130_fd_pr__nfet_01v8": "sky130_fd_pr/nfet_01v8.sym",
    "sky130_fd_pr__pfet_01v8": "sky130_fd_pr/pfet_01v8.sym",
    "sky130_fd_pr__pfet_01v8_lvt": "sky130_fd_pr/pfet_01v8_lvt.sym",
    "sky130_fd_pr__res_xhigh_po_0p35": "sky130_fd_pr/res_xhigh_po_0p35.sym",
    "sky130_fd_pr__res_xhigh_po_0p69": "sky130_fd_pr/res_xhigh_po_0p69.sym",
    "sky130_fd_pr__res_xhigh_po_1p41": "sky130_fd_pr/res_xhigh_po_1p41.sym",
}
KIT_PIN = {"d": "D", "g": "G", "s": "S", "b": "B", "p": "P", "n": "M"}  # record pin -> kit symbol pin
PORT_DIR = {"vinp": "in", "vinn": "in", "vout": "out", "ispare_a": "out", "ispare_b": "out"}  # others inout
PIN_SYMBOL = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}
SPEC_PARAMS = (("vcm", "vcm_v"), ("tail_nominal_ua", "tail_nominal_ua"), ("spare_nominal_ua", "spare_nominal_ua"))
NAME_RE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
XSCHEM_TIMEOUT_S = 60


class ViewsError(RuntimeError):
    """A view that cannot be made: missing tool, kit file or key, or a netlist that is not the record."""


# ---------------------------------------------------------------- inputs

def kit_xschem_dir():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise ViewsError("PDK_ROOT is not set: the kit's xschem symbols and xschemrc cannot be found")
    path = Path(root) / KIT / "libs.tech" / "xschem"
    if not (path / "xschemrc").is_file():
        raise ViewsError(f"{path}/xschemrc: no such file (is PDK_ROOT={root} a {KIT} install?)")
    return path


def read_symbol(path):
    """Pins of an xschem symbol in netlist order: list of (name, x, y, dir), from its pin-layer boxes."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise ViewsError(f"{path}: kit symbol not readable: {err.strerror}") from None
    pins = []
    for line in text.splitlines():
        m = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$", line)
        if not m:
            continue
        props = m.group(5)
        name = re.search(r"(?:^|\s)name=(\S+)", props)
        if not name:
            raise ViewsError(f"{path}: pin box without a name: {line}")
        num = re.search(r"(?:^|\s)sim_pinnumber=(\d+)", props)
        direction = re.search(r"(?:^|\s)dir=(\S+)", props)
        x1, y1, x2, y2 = (float(v) for v in m.group(1, 2, 3, 4))
        pins.append((int(num.group(1)) if num else None, name.group(1), (x1 + x2) / 2, (y1 + y2) / 2,
                     direction.group(1) if direction else "inout"))
    if not pins:
        raise ViewsError(f"{path}: no pins in this symbol")
    if all(p[0] is not None for p in pins):  # xschem orders the pin list by sim_pinnumber when all pins have one
        pins.sort(key=lambda p: p[0])
    return [p[1:] for p in pins]


def check_views_rules(rec, elems):
    """What the views need beyond design.check: plain names, ports that are nets, no port left unconnected."""
    cell = rec["cell"]["name"]
    if not isinstance(cell, str) or not NAME_RE.match(cell):
        raise design.DesignError(f"design: cell name {cell!r} is not a plain name")
    ports = rec["cell"]["ports"]
    if not isinstance(ports, list) or not ports or not all(isinstance(p, str) for p in ports):
        raise design.DesignError("design: [cell] ports must be a list of net names")
    if len(set(ports)) != len(ports):
        raise design.DesignError(f"design: a port is listed twice in {ports}")
    nets = set()
    for el in elems:
        if not NAME_RE.match(el["name"]):
            raise design.DesignError(f"design: device name {el['name']!r} is not a plain name")
        for pin, net in el["pins"].items():
            if not isinstance(net, str) or not NAME_RE.match(net):
                raise design.DesignError(f"design: {el['name']} pin {pin} net {net!r} is not a plain net name")
            nets.add(net)
    for p in ports:
        if not NAME_RE.match(p):
            raise design.DesignError(f"design: port {p!r} is not a plain net name")
        if p not in nets:
            raise design.DesignError(f"design: port {p} connects to no device")


def read_spec(path):
    """The bench intent of spec.toml: (param name, value) for vcm, tail_nominal_ua, spare_nominal_ua."""
    try:
        spec = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ViewsError(f"{path}: no such specification") from None
    except tomllib.TOMLDecodeError as err:
        raise ViewsError(f"{path}: not TOML: {err}") from None
    out = []
    for param, key in SPEC_PARAMS:
        if key not in spec:
            raise ViewsError(f"{path}: {key} is missing (the benches need .param {param})")
        value = spec[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ViewsError(f"{path}: {key} = {value!r} is not a number")
        out.append((param, float(value)))
    return out


# ---------------------------------------------------------------- placement and drawing

def num(v):
    """A coordinate or parameter as xschem and SPICE read it: 16.0 -> 16, 0.35 -> 0.35."""
    v = float(v)
    return str(int(v)) if v == int(v) else repr(v)


def section(el, role):
    """Row and block of an element: stage rows (load, pair, tail) on the left; the reference to the right
    (its pfets, its resistors, its nfets and start-up, the diode and spare sinks)."""
    is_res = el["model"] in design.RES_MODELS
    if not is_res and role.startswith("load"):
        return 0, 0
    if not is_res and role.startswith("pair"):
        return 1, 0
    if not is_res and role.startswith("tail"):
        return 2, 0
    if is_res:
        return 1, 1
    if "pfet" in el["model"]:
        return 0, 1
    if role.startswith(("core", "vgsr", "startup")):
        return 2, 1
    return 3, 1


def place(elems, roles):
    """Origin (x, y) of each element's symbol, in a grid: rows at y = -300, -100, 100, 300; pitch 320 (MOS),
    200 (R)."""
    rows = {}
    for el in elems:
        rows.setdefault(section(el, roles[el["device"]]), []).append(el)
    pitch = {e["name"]: (200 if e["model"] in design.RES_MODELS else 320) for e in elems}
    width = {key: sum(pitch[e["name"]] for e in row) for key, row in rows.items()}
    block_w = [max([w for (r, b), w in width.items() if b == blk], default=0) for blk in (0, 1)]
    x0 = (0, block_w[0] + 160)
    at = {}
    for (r, b), row in rows.items():
        x = x0[b] + 20 * round((block_w[b] - width[(r, b)]) / 40)
        for el in row:
            at[el["name"]] = (x + pitch[el["name"]] // 2, -300 + 200 * r)
            x += pitch[el["name"]]
    return at, x0, block_w


def schematic_text(rec, elems, roles, symbols, note):
    """The .sch: kit instances with their parameters, a net label on every pin, the ports at the left."""
    cell = rec["cell"]["name"]
    at, x0, block_w = place(elems, roles)
    out = [f"v {{{XSCHEM_HEADER} {note}", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{cell}: drawn by tensyn from its design record; L and W in um, W is the total width}} "
               f"-420 -520 0 0 0.4 0.4 {{}}")
    captions = [("load", 0, -300), ("pair", 0, -100), ("tail", 0, 100), ("reference pfets", 1, -300),
                ("reference resistors", 1, -100), ("reference nfets and start-up", 1, 100),
                ("diode and spare sinks", 1, 300)]
    for text, blk, y in captions:
        if block_w[blk]:
            out.append(f"T {{{text}}} {num(x0[blk])} {num(y - 110)} 0 0 0.3 0.3 {{layer=8}}")
    nlab = 0
    for el in elems:
        x, y = at[el["name"]]
        sym = SYMBOL_OF_MODEL[el["model"]]
        p = el["params"]
        if el["model"] in design.MOS_MODELS:
            attrs = [f"name={el['name']}", f"L={num(p['L'])}", f"W={num(p['W'])}", f"nf={p['nf']}", "mult=1",
                     f"model={el['model'].removeprefix('sky130_fd_pr__')}", "spiceprefix=X"]
        else:
            attrs = [f"name={el['name']}", f"L={num(p['L'])}", f"model={el['model'].removeprefix('sky130_fd_pr__')}",
                     "spiceprefix=X", "mult=1"]
        out.append(f"C {{{sym}}} {num(x)} {num(y)} 0 0 {{" + "\n".join(attrs) + "}")
        pins = {name: (px, py) for name, px, py, _ in symbols[el["model"]]}
        for pin, net in el["pins"].items():
            px, py = pins[KIT_PIN[pin]]
            px, py = x + px, y + py
            nlab += 1
            if abs(py - y) >= abs(px - x):  # top or bottom pin: a short wire out, the label at its end
                ey = py - 20 if py < y else py + 20
                out.append(f"N {num(px)} {num(py)} {num(px)} {num(ey)} {{lab={net}}}")
                out.append(f"C {{devices/lab_pin.sym}} {num(px)} {num(ey)} 0 1 {{name=l{nlab} sig_type=std_logic "
                           f"lab={net}}}")
            elif px > x:  # side pin on the right (a MOS bulk): a wire past the symbol's texts, then the label
                out.append(f"N {num(px)} {num(py)} {num(px + 100)} {num(py)} {{lab={net}}}")
                out.append(f"C {{devices/lab_pin.sym}} {num(px + 100)} {num(py)} 0 1 {{name=l{nlab} "
                           f"sig_type=std_logic lab={net}}}")
            else:  # side pin on the left (gate, resistor body): the label on the pin, its text to the left
                out.append(f"C {{devices/lab_pin.sym}} {num(px)} {num(py)} 0 0 {{name=l{nlab} "
                           f"sig_type=std_logic lab={net}}}")
    for i, port in enumerate(rec["cell"]["ports"]):
        d = PORT_DIR.get(port, "inout")
        out.append(f"C {{{PIN_SYMBOL[d]}}} -360 {num(-380 + 40 * i)} 0 0 {{name=p{i + 1} lab={port}}}")
    return "\n".join(out) + "\n"


def symbol_text(rec, note):
    """The .sym: a box, inputs left, outputs right, supplies top (vdd*) and bottom, pins in the record's order."""
    ports = rec["cell"]["ports"]
    side = {}
    for p in ports:
        d = PORT_DIR.get(p, "inout")
        side[p] = "left" if d == "in" else "right" if d == "out" else "top" if p.startswith("vdd") else "bottom"
    count = {s: sum(1 for p in ports if side[p] == s) for s in ("left", "right", "top", "bottom")}
    hw = 40 * max(count["top"], count["bottom"], 2) + 40  # half width and half height of the box
    hh = 20 * max(count["left"], count["right"], 2) + 20
    out = [f"v {{{XSCHEM_HEADER} {note}", "}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
           f"L 4 {-hw} {-hh} {hw} {-hh} {{}}", f"L 4 {hw} {-hh} {hw} {hh} {{}}",
           f"L 4 {hw} {hh} {-hw} {hh} {{}}", f"L 4 {-hw} {hh} {-hw} {-hh} {{}}"]
    seen = {s: 0 for s in count}
    for p in ports:
        s = side[p]
        k = seen[s]
        seen[s] += 1
        d = PORT_DIR.get(p, "inout")
        if s in ("left", "right"):
            y = 40 * k - 20 * (count[s] - 1)
            sx = -1 if s == "left" else 1
            x = sx * (hw + 20)
            out.append(f"L 4 {sx * hw} {y} {x} {y} {{}}")
            text = f"T {{{p}}} {sx * (hw - 5)} {y - 6} 0 {0 if s == 'left' else 1} 0.2 0.2 {{}}"
        else:
            x = 80 * k - 40 * (count[s] - 1)
            sy = -1 if s == "top" else 1
            y = sy * (hh + 20)
            out.append(f"L 4 {x} {sy * hh} {x} {y} {{}}")
            text = f"T {{{p}}} {x - 6} {sy * (hh - 5)} 3 0 0.2 0.2 {{}}"
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d}}}")
        out.append(text)
    out.append(f"T {{@symname}} 0 -6 0 0 0.3 0.3 {{hcenter=true}}")
    out.append(f"T {{@name}} {-hw} {-hh - 20} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- xschem

def xschem_env():
    """The environment for xschem, with $HOME/.xschem made (HOME may be empty in CI: then it is /)."""
    if not shutil.which("xschem"):
        raise ViewsError("xschem not found on PATH: the schematic cannot be netlisted")
    env = dict(os.environ)
    env.pop("DISPLAY", None)
    env["PDK"] = KIT
    home = env.get("HOME") or "/"
    env["HOME"] = home
    try:
        (Path(home) / ".xschem").mkdir(parents=True, exist_ok=True)
    except OSError as err:
        raise ViewsError(f"cannot make {home}/.xschem, which xschem needs: {err.strerror}") from None
    return env


def netlist(work, cell, rcfile, env):
    """Netlist work/cell.sch into work/cell.spice with xschem in batch; one xschem at a time on this machine."""
    cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
           "--tcl", "set undo_type memory; set top_is_subckt 1; set lvs_netlist 0; set spiceprefix 1",
           "-o", str(work), "-N", f"{cell}.spice", f"{cell}.sch"]
    lock = os.open(Path(env["HOME"]) / ".xschem", os.O_RDONLY)
    try:
        fcntl.flock(lock, fcntl.LOCK_EX)  # xschem runs that start together can fail
        run = subprocess.run(cmd, cwd=work, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                             timeout=XSCHEM_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ViewsError(f"xschem did not finish netlisting {cell}.sch in {XSCHEM_TIMEOUT_S} s") from None
    finally:
        os.close(lock)
    spice = work / f"{cell}.spice"
    if run.returncode != 0 or not spice.is_file():
        tail = (run.stderr + run.stdout).strip().splitlines()[-5:]
        raise ViewsError(f"xschem failed to netlist {cell}.sch (exit {run.returncode}): " + " | ".join(tail))
    return spice.read_text()


def check_netlist(text, rec, elems, symbols):
    """Refuse a netlist that is not the record: the .subckt and its ports, every element, nothing else."""
    cell = rec["cell"]["name"]
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    if any("IS MISSING" in line for line in lines):
        missing = [line for line in lines if "IS MISSING" in line]
        raise ViewsError(f"xschem netlist of {cell}.sch: a symbol is missing: {missing[0]}")
    head = f".subckt {cell} " + " ".join(rec["cell"]["ports"])
    if head not in lines:
        raise ViewsError(f"xschem netlist of {cell}.sch has no line '{head}'")
    if ".ends" not in lines:
        raise ViewsError(f"xschem netlist of {cell}.sch has no .ends")
    want = {"X" + el["name"]: el for el in elems}
    seen = set()
    for line in lines:
        if not line or line[0] in "*.":
            continue
        words = line.split()
        el = want.get(words[0])
        if el is None:
            raise ViewsError(f"xschem netlist of {cell}.sch: element not in the record: {line}")
        seen.add(words[0])
        order = [name for name, *_ in symbols[el["model"]]]
        back = {v: k for k, v in KIT_PIN.items()}
        nets = [el["pins"][back[name]] for name in order]
        if words[1:len(nets) + 2] != nets + [el["model"]]:
            raise ViewsError(f"xschem netlist of {cell}.sch: {words[0]} reads {' '.join(words[1:len(nets) + 2])}, "
                             f"the record says {' '.join(nets + [el['model']])}")
        params = dict(re.findall(r"(\w+)=('[^']*'|\S+)", " ".join(words[len(nets) + 2:])))
        expect = dict(el["params"], mult=1, m=1)
        if el["model"] in design.RES_MODELS:
            expect.pop("W")
        for key, value in expect.items():
            try:
                ok = math.isclose(float(params[key]), float(value), rel_tol=1e-12)
            except (KeyError, ValueError):
                ok = False
            if not ok:
                raise ViewsError(f"xschem netlist of {cell}.sch: {words[0]} {key}={params.get(key)}, "
                                 f"the record says {value}")
    if seen != set(want):
        raise ViewsError(f"xschem netlist of {cell}.sch lacks {' '.join(sorted(set(want) - seen))}")


# ---------------------------------------------------------------- the step

def shown_paths(design_dir, out_dir):
    """The design and output folders as written in the notes: from the repository root, never absolute."""
    d = Path(design_dir).resolve()
    root = d.parent.parent if d.parent.name == "designs" else None
    shown_design = f"designs/{d.name}" if root else d.name
    o = Path(out_dir).resolve()
    shown_out = None
    if root is not None and o.is_relative_to(root):
        shown_out = o.relative_to(root).as_posix()
    return shown_design, shown_out


def build(design_dir, work, shown_design, shown_out):
    """Make the four views in work/; return their file names. Raises on any fault."""
    design_dir = Path(design_dir)
    path = design_dir / "design.toml"
    try:
        rec = design.load(path)
        elems = design.elements(rec)
    except (TypeError, ValueError, KeyError, AttributeError) as err:
        if isinstance(err, design.DesignError):
            raise
        raise design.DesignError(f"{path}: garbled record ({type(err).__name__}: {err})") from None
    check_views_rules(rec, elems)
    roles = {d["name"]: d.get("role", "") for d in rec["device"]}
    cell = rec["cell"]["name"]
    spec = read_spec(design_dir / "spec.toml")
    kit = kit_xschem_dir()
    symbols = {}
    for model in sorted({el["model"] for el in elems}):
        pins = read_symbol(kit / SYMBOL_OF_MODEL[model])
        names = [name for name, *_ in pins]
        wanted = [KIT_PIN[p] for p in (design.MOS_PINS if model in design.MOS_MODELS else design.RES_PINS)]
        if sorted(names) != sorted(wanted):
            raise ViewsError(f"{kit / SYMBOL_OF_MODEL[model]}: pins {names}, expected {wanted}")
        symbols[model] = pins
    env = xschem_env()

    cmd = f"tensyn views {shown_design}"
    note = f"* generated by {cmd} from {shown_design}/design.toml, do not edit"
    (work / f"{cell}.sch").write_text(schematic_text(rec, elems, roles, symbols, note))
    (work / f"{cell}.sym").write_text(symbol_text(rec, note))
    text = netlist(work, cell, kit / "xschemrc", env)
    check_netlist(text, rec, elems, symbols)
    lines = text.splitlines()
    if not lines or not lines[0].startswith("** sch_path:"):
        raise ViewsError(f"xschem netlist of {cell}.sch does not start with its sch_path line")
    sch = f"{shown_out}/{cell}.sch" if shown_out else f"{cell}.sch"
    lines[0] = f"** generated by: {cmd} (xschem netlist of {sch})"
    (work / f"{cell}.spice").write_text("\n".join(lines) + "\n")
    params = [f"* generated by {cmd} from {shown_design}/spec.toml: bench intent of {cell}"]
    params += [f".param {name} = {value!r}" for name, value in spec]
    (work / f"{cell}_params.spice").write_text("\n".join(params) + "\n")
    return [f"{cell}.sch", f"{cell}.sym", f"{cell}.spice", f"{cell}_params.spice"]


def main(design_dir, out_dir):
    """`tensyn views DESIGN_DIR --out OUT_DIR`: 0 when the four views are written, 1 (with the reason) if not."""
    out_dir = Path(out_dir)
    shown_design, shown_out = shown_paths(design_dir, out_dir)
    try:
        with tempfile.TemporaryDirectory(prefix="tensyn-views-") as tmp:
            work = Path(tmp)
            names = build(design_dir, work, shown_design, shown_out)
            out_dir.mkdir(parents=True, exist_ok=True)
            parts = [out_dir / f".{name}.part" for name in names]
            try:
                for name, part in zip(names, parts):
                    shutil.copyfile(work / name, part)
                for name, part in zip(names, parts):
                    os.replace(part, out_dir / name)
            finally:
                for part in parts:
                    part.unlink(missing_ok=True)
    except (design.DesignError, ViewsError, OSError) as err:
        print(f"tensyn views: {err}", file=sys.stderr)
        return 1
    for name in names:
        print(f"tensyn views: wrote {out_dir / name}")
    return 0
