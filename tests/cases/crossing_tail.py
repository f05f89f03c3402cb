# --------------------------------------------------------------------------------------------------------------
# crossing_tail.py  the tail at fet, temperature and sheet crossings
# --------------------------------------------------------------------------------------------------------------
# run: python3 tests/cases/crossing_tail.py [--variants present,share,mix,mos] [--jobs 3] [--out build/crossing_tail]
import argparse
import hashlib
import os
import re
import subprocess
import sys
import time
from multiprocessing import Pool
from pathlib import Path

os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from tensyn import bench, bias, design, ngspice, spec, tables  # noqa: E402

SOURCES = {"deck": ROOT / "benches/bias.sp", "params": ROOT / "benches/ota5t_params.spice",
           "design": ROOT / "designs/ota5t/design.toml", "netlist": ROOT / "designs/ota5t/ota5t.spice",
           "spec": ROOT / "designs/ota5t/spec.toml"}
INPUT = dict(SOURCES)
RUNS = ROOT / "build/tests/crossing_tail"
PORTS = ("vinp", "vinn", "vout", "vdd_stage", "vdd_bias", "vss", "ispare_a", "ispare_b")
TEMPS_C = (-40, 27, 125)
SHEETS = ("typ", "low", "high")
POINTS = tuple((c, t, s) for s in SHEETS for c in ngspice.CORNERS for t in TEMPS_C)
TYPICAL = tuple(p for p in POINTS if p[2] == "typ")
FIGS = ("tail_ua", "tail_release_ua", "tail_release_high_ua", "tail_error_pct")
COPIES = FIGS[:3]
BAND_PCT = 25.0
DEAD_SHARE = 0.5
JOBS_MAX = 3

CORE_SHARES = (0.07, 0.15, 0.25, 0.35, 0.5)
MIX_SHARES = (0.25, 0.5)
ND = "sky130_fd_pr__res_generic_nd"
ND_W_UM = 1.0
# The kit's n+ diffusion body, its card's tref named tnom: ngspice-45 drops tref with a warning and would
# reference the temperature coefficients to 27 C, not 30 C.
ND_LOCAL = "res_generic_nd_tnom"
ND_CARD = f"""* {ND} of the kit, tref read as tnom
.subckt {ND_LOCAL} t1 t2 b w=1 l=1
r0 t1 t2 rndiff_tnom w={{w}} l={{l}}
xd0 b t1 sky130_fd_pr__diode_pw2nd_05v5 area='w*l*0.5' perim='w+l'
xd1 b t2 sky130_fd_pr__diode_pw2nd_05v5 area='w*l*0.5' perim='w+l'
.model rndiff_tnom r tc1={{tc1rsn}} tc2={{tc2rsn}} rsh={{sw_rdn}} dw={{-sw_activecd-nfom_dw/2}} tnom=30
.ends {ND_LOCAL}
"""
# the share of the sum aimed at and the third loop's output fingers over its mirror's four
MOS_STEPS = ((0.25, 4), (0.5, 12), (0.75, 36))
TRIODE_L_UM = 20.0

# sheet parameters of the kit that a resistor body of tens of kohm could be drawn in, and their device
KINDS = {"sw_sky130_fd_pr__res_xhigh_po_rs": "sky130_fd_pr__res_xhigh_po",
         "sw_sky130_fd_pr__res_high_po_rs": "sky130_fd_pr__res_high_po",
         "sw_rp1": "sky130_fd_pr__res_generic_po", "sw_rdn": ND, "sw_rdp": "sky130_fd_pr__res_generic_pd",
         "sw_pw_rs": "sky130_fd_pr__res_iso_pw"}
SHEET_PARAM = re.compile(r"^\.param\s+(sw_\w+)\s*=\s*\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}", re.M)


# ---------------------------------------------------------------- the models as sign-off builds them

def kit_section(path, name):
    """A section of a kit library with whole include paths and the sections it calls written out."""
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise SystemExit(f"{path}: no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from kit_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(corner, sheet):
    text = "\n".join(kit_section(ngspice.kit_library(), corner))
    if sheet != "typ":
        for old in ("res_nom", "cap_nom", "res_typical__cap_typical"):
            if old not in text:
                raise SystemExit(f"section {corner} names no {old} to replace")
        text = text.replace("res_nom", f"res_{sheet}").replace("cap_nom", f"cap_{sheet}")
        text = text.replace("res_typical__cap_typical", f"res_{sheet}__cap_{sheet}")
    for path in re.findall(r"^\.include (\S+)", text, re.M):
        if not Path(path).is_file():
            raise SystemExit(f"section {corner} at sheet {sheet} includes {path}, which is not there")
    return text


def snapshot(out):
    """Copies of the inputs, read once: a commit that lands during the run changes nothing of it."""
    folder = out / "inputs"
    folder.mkdir(parents=True, exist_ok=True)
    for name, path in SOURCES.items():
        if not path.is_file():
            raise SystemExit(f"{path}: no such file")
        INPUT[name] = folder / path.name
        INPUT[name].write_text(path.read_text())
    text = INPUT["deck"].read_text()
    include = "$ROOT/benches/ota5t_params.spice"
    if text.count(include) != 1:
        raise SystemExit(f"{SOURCES['deck']}: the include of {include} was not found once")
    INPUT["deck"].write_text(text.replace(include, str(INPUT["params"])))
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=False).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", *map(str, SOURCES.values())],
                             capture_output=True, text=True, check=False).stdout.split("\n")
    print(f"# inputs copied to {folder} at commit {commit}; changed in the tree: "
          f"{', '.join(line[3:] for line in changed if line) or 'none'}")
    for name, path in SOURCES.items():
        print(f"# {path.relative_to(ROOT)} sha256 {hashlib.sha256(path.read_bytes()).hexdigest()[:16]}")


def deck(netlist, corner, temp_c, sheet):
    text = bench.instance(INPUT["deck"], netlist, corner, temp_c)
    lib = f".lib {ngspice.kit_library()} {corner}"
    if text.count(lib) != 1:
        raise SystemExit("the bench's kit line was not found once")
    return text.replace(lib, models(corner, sheet))


def point_name(point):
    corner, temp_c, sheet = point
    return f"{corner}_{'m' if temp_c < 0 else ''}{abs(temp_c)}_{sheet}"


def run_point(task):
    label, netlist, point = task
    try:
        got = ngspice.run(deck(netlist, *point), RUNS / label / point_name(point), FIGS)
    except (ngspice.NgspiceError, SystemExit) as err:
        return task, None, str(err)
    return task, got, None


# ---------------------------------------------------------------- the block's netlist

def element_lines(devices):
    """Instance lines in the schematic netlist's manner: a resistor's pins n p b, as xschem orders them."""
    rec = {"cell": {"name": "ota5t", "ports": list(PORTS), "finger_w_um": bias.FINGER_W_UM},
           "device": list(devices)}
    out = []
    for el in design.elements(rec):
        pin, prm = el["pins"], el["params"]
        if el["model"] in design.MOS_MODELS:
            out.append(f"X{el['name']} {pin['d']} {pin['g']} {pin['s']} {pin['b']} {el['model']} L={prm['L']:g} "
                       f"W={prm['W']:g} nf={prm['nf']} {bias.MOS_PARAMS}")
        elif el["model"] in design.RES_MODELS:
            out.append(f"X{el['name']} {pin['n']} {pin['p']} {pin['b']} {el['model']} L={prm['L']:g} mult=1 m=1")
        elif el["model"] == ND:
            out.append(f"X{el['name']} {pin['p']} {pin['n']} {pin['b']} {ND_LOCAL} w={prm['W']:g} l={prm['L']:g}")
        else:
            raise SystemExit(f"{el['name']}: no line for model {el['model']}")
    return out


def block(devices, note):
    cards = ND_CARD if any(d["model"] == ND for d in devices) else ""
    return cards + "\n".join([f"* {note}", f".subckt ota5t {' '.join(PORTS)}", *element_lines(devices), ".ends"]) + "\n"


def plain(text):
    """Netlist cards with continuations joined and blanks collapsed, comments dropped."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            cards.append(line)
    return "\n".join(" ".join(c.split()) for c in cards)


def key(netlist_text):
    return hashlib.sha256(plain(netlist_text).encode()).hexdigest()[:16]


def record_devices():
    return design.load(INPUT["design"])["device"]


def with_reference(devices, reference):
    by_role = {d["role"]: d for d in reference}
    return [by_role.get(d["role"], d) for d in devices]


def check_writer():
    """The writer on the design record must give the committed schematic netlist card for card."""
    made = plain(block(record_devices(), "check"))
    committed = plain(INPUT["netlist"].read_text())
    if made != committed:
        raise SystemExit(f"the block written from {SOURCES['design']} is not {SOURCES['netlist']}; the variants "
                         f"would not be the design")


# ---------------------------------------------------------------- figures

def figure(rows, running=False):
    """Least, greatest, ratio, centre and band of the tails of every copy; with running, of the copies that
    started alone (a copy under DEAD_SHARE of the median is taken as one that stayed dead)."""
    tails = [row[c] for row in rows for c in COPIES]
    if running:
        tails = [t for t in tails if t >= DEAD_SHARE * float(np.median(tails))]
    least, greatest = min(tails), max(tails)
    return {"least": least, "greatest": greatest, "ratio": greatest / least,
            "centre": 0.5 * (least + greatest), "band": 100 * (greatest - least) / (greatest + least)}


def dead(rows):
    tails = [row[c] for row in rows for c in COPIES]
    return sum(t < DEAD_SHARE * float(np.median(tails)) for t in tails)


def say_figure(name, rows, running=False):
    f = figure(rows, running)
    print(f"{name}_tail_ua_least = {f['least']:.4g}")
    print(f"{name}_tail_ua_greatest = {f['greatest']:.4g}")
    print(f"{name}_ratio = {f['ratio']:.4f}")
    print(f"{name}_centre_ua = {f['centre']:.4g}")
    print(f"{name}_band_pct = {f['band']:.3f}")
    print(f"{name}_band_held = {int(f['band'] <= BAND_PCT)}")
    return f


def say_option(label, results, points, note):
    print(f"\n# {label}: {note}")
    print(f"{'point':16s} {'tail_ua':>9s} {'release_ua':>10s} {'release_high_ua':>15s}")
    for p in points:
        row = results[p]
        print(f"{point_name(p):16s} {row['tail_ua']:9.4g} {row['tail_release_ua']:10.4g} "
              f"{row['tail_release_high_ua']:15.4g}")
    rows = [results[p] for p in points]
    typical = [results[p] for p in points if p[2] == "typ"]
    print(f"{label}_dead_copies = {dead(rows)}")
    say_figure(f"{label}_typical", typical)
    if dead(typical):
        say_figure(f"{label}_typical_running", typical, True)
    if len(points) == len(POINTS):
        say_figure(label, rows)
        if dead(rows):
            say_figure(f"{label}_running", rows, True)


# ---------------------------------------------------------------- runs

class Runner:
    """Runs (netlist, point) tasks in a pool; a netlist equal card for card to one run before reuses its runs."""

    def __init__(self, jobs, out):
        self.pool = Pool(jobs)
        self.out = out
        self.done = {}
        self.failed = []

    def netlist(self, label, text):
        path = self.out / "netlists" / f"{label}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path

    def run(self, jobs):
        """jobs: [(label, netlist path, point)]; returns {(label, point): figures}, None where a run failed."""
        todo, seen = [], set()
        for label, path, point in jobs:
            k = (key(path.read_text()), point)
            if k not in self.done and k not in seen:
                seen.add(k)
                todo.append((label, str(path), point))
        for (label, path, point), got, err in self.pool.imap_unordered(run_point, todo):
            self.done[(key(Path(path).read_text()), point)] = got
            if err:
                self.failed.append(f"{label} {point_name(point)}: {err}")
        return {(label, point): self.done[(key(path.read_text()), point)] for label, path, point in jobs}


def complete(results, label, points):
    got = {p: results[(label, p)] for p in points}
    return got if all(v is not None for v in got.values()) else None


def present(runner):
    path = INPUT["netlist"]
    results = runner.run([("present", path, p) for p in POINTS])
    got = complete(results, "present", POINTS)
    if got is None:
        print("\n# present: a run failed; no figure")
        return None
    say_option("present", got, POINTS, f"{SOURCES['netlist'].relative_to(ROOT)} as committed")
    return got


def size_share(share):
    spec_ = spec.load(INPUT["spec"])
    try:
        sized = bias.size_reference(spec_["tail_nominal_ua"] * 1e-6, spec_["spare_nominal_ua"] * 1e-6, share=share)
    except (bias.BiasError, tables.Uncharacterised) as err:
        return share, None, str(err)
    return share, sized["devices"], None


def sizes_note(devices):
    d = bias.by_role(devices)
    return (f"R1 {d['core_res']['segments']} x {d['core_res']['l_um']:.2f} um, R2 {d['vgsr_res']['segments']} x "
            f"{d['vgsr_res']['l_um']:.2f} um, M6 nf {d['bias_diode']['nf']}, M5 nf {d['tail']['nf']}, "
            f"M20 nf {d['startup_sense_n']['nf']}")


def share_variant(runner):
    """The core's share re-tied by size_reference; the least 15-point spread at the typical sheet goes on."""
    sized = {}
    for share, devices, err in runner.pool.imap(size_share, CORE_SHARES):
        if err:
            print(f"\n# share {share:g}: refused by size_reference: {err}")
            continue
        sized[share] = devices
    if not sized:
        runner.failed.append("share: every share was refused by size_reference")
        return None
    paths, notes = {}, {}
    for share, devices in sized.items():
        label = f"share_{share:.2f}".replace(".", "p")
        notes[label] = f"core share {share:g} at tt 27 C flat; {sizes_note(devices)}"
        paths[label] = runner.netlist(label, block(with_reference(record_devices(), devices), notes[label]))
    results = runner.run([(label, path, p) for label, path in paths.items() for p in TYPICAL])
    ratios = {}
    for label in paths:
        got = complete(results, label, TYPICAL)
        if got is None:
            print(f"\n# {label}: a run failed; no figure")
            continue
        say_option(label, got, TYPICAL, notes[label])
        ratios[label] = figure(list(got.values()))["ratio"]
    if not ratios:
        return None
    best = min(ratios, key=ratios.get)
    print(f"\n# the least 15-point spread at the typical sheet: {best}")
    results = runner.run([(best, paths[best], p) for p in POINTS])
    got = complete(results, best, POINTS)
    if got is None:
        print(f"\n# {best}: a run failed; no 45-point figure")
        return None
    say_option(f"{best}_all", got, POINTS, notes[best])
    return got


def sheet_moves():
    """{parameter: (nominal, low delta, high delta)} of the kit's resistor corner files."""
    folder = ngspice.kit_library().parent / "continuous"
    moves = {}
    for sheet in ("nom", "low", "high"):
        path = folder / f"parameters_res_{sheet}.spice"
        if not path.is_file():
            raise SystemExit(f"{path}: no such file")
        for name, nominal, delta in SHEET_PARAM.findall(path.read_text()):
            moves.setdefault(name, {})[sheet] = (float(nominal), float(delta))
    out = {}
    for name, by_sheet in moves.items():
        if set(by_sheet) != {"nom", "low", "high"}:
            raise SystemExit(f"{name} is not in all three resistor corner files")
        nominal = by_sheet["nom"][0]
        if any(by_sheet[s][0] != nominal for s in ("low", "high")) or by_sheet["nom"][1] != 0:
            raise SystemExit(f"{name}: the corner files disagree on its nominal or move it at nom")
        if nominal > 0:                      # widths' offsets (nominal 0) are no sheet
            out[name] = (nominal, by_sheet["low"][1], by_sheet["high"][1])
    for name in KINDS:
        if name not in out:
            raise SystemExit(f"{name} was not found in the resistor corner files")
    return out


def mixed(devices, share, kind):
    """Each xhigh_po resistor with `share` of its tt 27 C value moved to a series body of `kind`."""
    ts = tables.load("tt", 27)
    out, squares = [], {"xhigh": 0.0, "other": 0.0}
    for dev in devices:
        if dev["model"] not in design.RES_MODELS:
            out.append(dev)
            continue
        rsh, rhead = ts.resistor(dev["w_um"])
        ohm = bias.res_ohm(ts, dev, 27, False)
        n, name = int(dev["segments"]), dev["name"]
        joint = f"{name.lower()}_mix"
        if share < 1:
            l_um = round(((1 - share) * ohm / n - 2 * rhead) * dev["w_um"] / rsh, 2)
            if l_um < bias.SEG_MIN_UM:
                raise SystemExit(f"{name}: a segment of {l_um} um at share {share:g}")
            out.append({**dev, "l_um": l_um, "pins": {**dev["pins"], "n": joint}})
            squares["xhigh"] += n * l_um / dev["w_um"]
        rsh_other = kind["nominal"]
        l_other = round(share * ohm * ND_W_UM / rsh_other, 2)
        out.append({"name": f"{name}D", "role": dev["role"] + "_mix", "model": ND, "w_um": ND_W_UM, "l_um": l_other,
                    "segments": 1, "pins": {"p": joint if share < 1 else dev["pins"]["p"], "n": dev["pins"]["n"],
                                            "b": dev["pins"]["b"]}})
        squares["other"] += l_other / ND_W_UM
    return out, squares


def mix_variant(runner):
    moves = sheet_moves()
    print("\n# the kit's resistor sheets: nominal and the low and high corners' moves")
    xhigh_high = moves["sw_sky130_fd_pr__res_xhigh_po_rs"][2]
    opposite = []
    for name, (nominal, low, high) in moves.items():
        print(f"sheet_{name.removeprefix('sw_')}_low_pct = {100 * low / nominal:.3f}")
        print(f"sheet_{name.removeprefix('sw_')}_high_pct = {100 * high / nominal:.3f}")
        if high * xhigh_high < 0:
            opposite.append(name)
    print(f"# moving against res_xhigh_po at the high corner: {', '.join(opposite) or 'none'}")
    print(f"opposite_kinds = {len(opposite)}")
    spread = {n: max(abs(moves[n][1]), abs(moves[n][2])) / moves[n][0] for n in KINDS
              if KINDS[n] != "sky130_fd_pr__res_xhigh_po"}
    chosen = min(spread, key=spread.get)
    print(f"# the least relative sheet move of the kinds that could carry R1 and R2: {KINDS[chosen]} "
          f"(+/- {100 * spread[chosen]:.3g}%)")
    if KINDS[chosen] != ND:
        raise SystemExit(f"{KINDS[chosen]} has no netlist line here; only {ND} is written")
    kind = {"nominal": moves[chosen][0]}
    record = record_devices()
    base = sum(int(d["segments"]) * float(d["l_um"]) / float(d["w_um"]) for d in record
               if d["model"] in design.RES_MODELS)
    print(f"present_xhigh_squares = {base:.1f}")
    got_all = {}
    for share in MIX_SHARES:
        devices, squares = mixed(record, share, kind)
        label = f"mix_nd_{share:.2f}".replace(".", "p")
        note = (f"share {share:g} of R1 and R2 in {ND} of W {ND_W_UM:g} um: {squares['xhigh']:.1f} squares of "
                f"xhigh_po and {squares['other']:.1f} of n+ diffusion")
        got = run_option(runner, label, devices, note)
        if got is None:
            continue
        print(f"{label}_xhigh_squares = {squares['xhigh']:.1f}")
        print(f"{label}_nd_squares = {squares['other']:.1f}")
        print(f"{label}_squares_added = {squares['xhigh'] + squares['other'] - base:.1f}")
        got_all[label] = got
    return got_all


def run_option(runner, label, devices, note):
    """A variant's block at the 45 points, its figures printed: {point: figures}, or None where a run failed."""
    path = runner.netlist(label, block(devices, note))
    got = complete(runner.run([(label, path, p) for p in POINTS]), label, POINTS)
    if got is None:
        print(f"\n# {label}: a run failed; no figure")
        return None
    say_option(label, got, POINTS, note)
    return got


def mos_loop(out_nf):
    """A second beta multiplier whose resistor is an nfet in triode (gate at vdd_bias), its output into nb,
    started as the core is (injector, sense pull-down, pull-up gated by the VGS/R loop's pv)."""
    def mos(name, role, model, l_um, nf, d, g, s, b):
        return {"name": name, "role": role, "model": model, "l_um": l_um, "nf": nf,
                "pins": {"d": d, "g": g, "s": s, "b": b}}
    n, p = bias.NFET, bias.PFET_LVT
    return [mos("M23", "mos_diode", n, 1.0, 1, "n1m", "n1m", "vss", "vss"),
            mos("M24", "mos_wide", n, 1.0, 4, "p1m", "n1m", "rm", "vss"),
            mos("M25", "mos_triode", n, TRIODE_L_UM, 1, "rm", "vdd_bias", "vss", "vss"),
            mos("M26", "mos_pdiode", p, 2.0, 4, "p1m", "p1m", "vdd_bias", "vdd_bias"),
            mos("M27", "mos_pmirror", p, 2.0, 4, "n1m", "p1m", "vdd_bias", "vdd_bias"),
            mos("M28", "mos_out", p, 2.0, out_nf, "nb", "p1m", "vdd_bias", "vdd_bias"),
            mos("M29", "mos_inject", n, 1.0, 1, "p1m", "snm", "n1m", "vss"),
            mos("M30", "mos_sense_n", n, 1.0, 3, "snm", "n1m", "vss", "vss"),
            mos("M31", "mos_sense_p", p, 4.0, 1, "snm", "pv", "vdd_bias", "vdd_bias")]


def mos_variant(runner, base):
    record = record_devices()
    nf5_now = int(design.by_role({"device": record}, "tail")["nf"])
    tt = ("tt", 27, "typ")
    got_all = {}
    for share, out_nf in MOS_STEPS:
        nf5 = max(1, round(nf5_now * (1 - share)))
        devices = [({**d, "nf": nf5} if d["role"] == "tail" else d) for d in record] + mos_loop(out_nf)
        label = f"mos_{share:.2f}".replace(".", "p")
        note = (f"a triode-nfet beta multiplier (M25 W 2 um L {TRIODE_L_UM:g} um) into nb through {out_nf} fingers "
                f"over 4, aimed at {share:g} of the sum; M5 nf {nf5}")
        got = run_option(runner, label, devices, note)
        if got is None:
            continue
        if base is not None:
            # the other two branches' sum taken as the present design's, mirrored through M5's fingers
            third = 1 - (nf5 / nf5_now) * base[tt]["tail_ua"] / got[tt]["tail_ua"]
            print(f"{label}_third_share_pct = {100 * third:.2f}")
        got_all[label] = got
    return got_all


def main(argv=None):
    ap = argparse.ArgumentParser(description="the tail at 45 crossings of fets, temperature and the sheet")
    ap.add_argument("--variants", default="present,share,mix,mos")
    ap.add_argument("--jobs", type=int, default=JOBS_MAX)
    ap.add_argument("--out", default=str(ROOT / "build/crossing_tail"))
    args = ap.parse_args(argv)
    variants = args.variants.split(",")
    unknown = set(variants) - {"present", "share", "mix", "mos"}
    if unknown:
        raise SystemExit(f"no variant {', '.join(sorted(unknown))}")
    if not 1 <= args.jobs <= JOBS_MAX:
        raise SystemExit(f"--jobs must be 1 to {JOBS_MAX}")
    snapshot(Path(args.out))
    check_writer()
    runner = Runner(args.jobs, Path(args.out))
    print(f"# benches/bias.sp at {len(POINTS)} points (5 corners x {TEMPS_C} C x sheet {SHEETS}), 1.8 V; the tail "
          f"of each of the bench's three copies; band: +/- (max - min) / (max + min) about the centre")
    base = None
    try:
        for variant in variants:
            start = time.monotonic()
            if variant == "present":
                base = present(runner)
            elif variant == "share":
                share_variant(runner)
            elif variant == "mix":
                mix_variant(runner)
            else:
                if base is None:
                    base = complete(runner.run([("present", INPUT["netlist"], ("tt", 27, "typ"))]), "present",
                                    [("tt", 27, "typ")])
                mos_variant(runner, base)
            print(f"{variant}_wall_s = {time.monotonic() - start:.0f}")
    finally:
        runner.pool.close()
        runner.pool.join()
    for line in runner.failed:
        print(f"# failed: {line}")
    print(f"runs_failed = {len(runner.failed)}")
    return 1 if runner.failed else 0


if __name__ == "__main__":
    sys.exit(main())
