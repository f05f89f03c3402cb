# --------------------------------------------------------------------------------------------------------------
# verify.py  the grid of specifications, sized and simulated
# --------------------------------------------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from tensyn import junction, ngspice, spec as specmod, stage, tables

ROOT = Path(__file__).resolve().parent.parent
REQUIRED = ("power_uw", "ad", "ugb_mhz", "noise_nv", "cl_pf")
OPTIONAL = {"vcm_v": 0.95, "noise_freq_mhz": 10.0}     # ota5t's common mode and noise frequency
TOL = 0.15
SHARE_MIN = 0.90
MAX_CANDIDATES = 3
LOAD_SEARCH_GM_ID = (4.0, 6.0, 8.0, 12.0, 16.0)
FIGURES = ("ad", "ugb_mhz", "noise_nv")
RUNS = ROOT / "build" / "verify"
PENDING = ROOT / "signoff" / "pending"


class VerifyError(RuntimeError):
    """An input that cannot be verified (the file, a row, a run)."""


# ---------------------------------------------------------------- the file of specifications

def read_csv(path):
    """[(row number, spec dict)] from a CSV whose first non-comment line names the columns."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8-sig")         # a spreadsheet's byte-order mark is not a column
    except (OSError, UnicodeDecodeError) as err:
        raise VerifyError(f"{path}: cannot be read ({err})") from None
    lines = [(k + 1, ln.strip()) for k, ln in enumerate(text.splitlines())]
    lines = [(k, ln) for k, ln in lines if ln and not ln.startswith("#")]
    if not lines:
        raise VerifyError(f"{path}: no header and no rows")
    head = [c.strip() for c in lines[0][1].split(",")]
    missing = [c for c in REQUIRED if c not in head]
    if missing:
        raise VerifyError(f"{path} line {lines[0][0]}: column {missing[0]} is missing (the columns: "
                          f"{', '.join(REQUIRED)}; optional {', '.join(OPTIONAL)})")
    extra = [c for c in head if c not in REQUIRED and c not in OPTIONAL]
    if extra:
        raise VerifyError(f"{path} line {lines[0][0]}: unknown column {extra[0]}")
    if len(set(head)) != len(head):
        raise VerifyError(f"{path} line {lines[0][0]}: a column is named twice")
    if len(lines) == 1:
        raise VerifyError(f"{path}: a header and no rows")
    rows = []
    for n, (k, ln) in enumerate(lines[1:], start=1):
        cells = [c.strip() for c in ln.split(",")]
        if len(cells) != len(head):
            raise VerifyError(f"{path} line {k}: {len(cells)} values for {len(head)} columns")
        raw = {}
        for name, cell in zip(head, cells):
            try:
                value = float(cell)
            except ValueError:
                raise VerifyError(f"{path} line {k}: {name} = {cell!r} is not a number") from None
            if not math.isfinite(value):
                raise VerifyError(f"{path} line {k}: {name} = {cell!r} is not a finite number")
            raw[name] = value
        for name, default in OPTIONAL.items():
            raw.setdefault(name, default)
        try:
            rows.append((n, specmod.check(raw, f"{path} line {k}")))
        except specmod.SpecError as err:
            raise VerifyError(str(err)) from None
    return rows, [c for c in OPTIONAL if c not in head]


# ---------------------------------------------------------------- the stage's netlist and its bench

PARAMS = ("l_i", "nf_i", "l_l", "nf_l", "nf_t")
MOS = ("{ref} {d} {g} {s} {b} {model} L={{{l}}} W={{{w}}} nf={{{nf}}} ad='int((nf+1)/2) * W/nf * 0.29' "
       "as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'\n"
       "+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")


def netlist(d, cell="stage"):
    """The stage without its bias (ports vinp vinn vout vdd vss ibias) as a SPICE subcircuit whose sizes are
    its parameters, with the sized design's values as their defaults; the kit's AD/AS/PD/PS expressions are
    the ones its xschem symbols write (and the junction model of the sizing reads)."""
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    defaults = " ".join(f"{k}={_num(d[k])}" for k in PARAMS)
    fw = stage.FINGER_W_UM
    lines = [f"* the five-transistor stage of a tensyn sizing, its sizes as parameters",
             f".subckt {cell} vinp vinn vout vdd vss ibias {defaults}"]
    devs = [("XM1", "nd", "vinp", "tail", "vss", nfet, "l_i", "nf_i"),
            ("XM2", "vout", "vinn", "tail", "vss", nfet, "l_i", "nf_i"),
            ("XM3", "nd", "nd", "vdd", "vdd", pfet, "l_l", "nf_l"),
            ("XM4", "vout", "nd", "vdd", "vdd", pfet, "l_l", "nf_l"),
            ("XM5", "tail", "ibias", "vss", "vss", nfet, None, "nf_t"),
            ("XM6", "ibias", "ibias", "vss", "vss", nfet, None, None)]
    for ref, dn, g, s, b, model, l, nf in devs:
        lval = l if l else f"{stage.TAIL_L_UM:g}"
        nfv = nf if nf else "1"
        lines.append(MOS.format(ref=ref, d=dn, g=g, s=s, b=b, model=model, l=lval, w=f"{fw:g}*{nfv}", nf=nfv))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _num(v):
    return f"{v:g}" if isinstance(v, float) else str(v)


BENCH = ROOT / "benches" / "stage_grid.sp"


def deck(designs, s):
    """One ngspice deck that simulates each design of `designs` (dicts with PARAMS and ibias) in turn in the
    sign-off's fixture (the block of benches/stage_grid.sp between @EACH and @END, once a design, after
    `alterparam` and `reset` for the second and later), printing ad_K, ugb_mhz_K and noise_nv_K."""
    text = BENCH.read_text()
    title, _, body = text.partition("\n")
    m = re.search(r"^\* @EACH\n(.*?)^\* @END\n", body, re.S | re.M)
    if not m:
        raise VerifyError(f"{BENCH}: no block between '* @EACH' and '* @END'")
    first = designs[0]
    runs = []
    for k, dsg in enumerate(designs, start=1):
        if k > 1:
            runs += [f"alterparam {p}={_num(dsg[p])}" for p in PARAMS]
            runs += [f"alterparam ibias={dsg['ibias']:.6g}", "reset"]
        runs.append(re.sub(r"_K\b", f"_{k}", m.group(1)).rstrip("\n"))
    body = body[:m.start()] + "\n".join(runs) + "\n" + body[m.end():]
    return deck_head(first, s, title) + body.replace("$ROOT", str(ROOT))


def deck_head(dsg, s, title):
    """A stage deck's lines before its bench: the title, the kit at tt 27 C, the specification's and the
    design's parameters, the stage's netlist."""
    return "\n".join([title, *ngspice.header("tt", 27),
                      f".param vdd={s['vdd_v']:g} cload={s['cl_pf'] * 1e-12:g} vcm={s['vcm_v']:g} "
                      f"fnoise={s['noise_freq_mhz'] * 1e6:g}",
                      ".param " + " ".join(f"{k}={_num(dsg[k])}" for k in PARAMS) + f" ibias={dsg['ibias']:.6g}"]
                     ) + "\n" + netlist(dsg)


def simulate(designs, s, folder):
    """{K: {ad, ugb_mhz, noise_nv}} for the designs, simulated in one run; a figure not printed, or printed
    twice, is an error."""
    names = [f"{f}_{k}" for k in range(1, len(designs) + 1) for f in FIGURES]
    got = ngspice.run(deck(designs, s), folder, names, name="grid")
    return {k: {f: got[f"{f}_{k}"] for f in FIGURES} for k in range(1, len(designs) + 1)}


# ---------------------------------------------------------------- comparing and judging

def errors(pred, sim):
    """{figure: predicted / simulated - 1} for the three figures; a simulated figure that is not a positive
    number is an error (never a zero)."""
    out = {}
    for f in FIGURES:
        p, q = pred.get(f), sim.get(f)
        if q is None or not math.isfinite(q) or q <= 0:
            raise VerifyError(f"simulated {f} = {q!r}: not a figure")
        if p is None or not math.isfinite(p) or p <= 0:
            raise VerifyError(f"predicted {f} = {p!r}: not a figure")
        out[f] = p / q - 1.0
    return out


def worst(errs):
    """(figure, error) of the largest |error|; the first in FIGURES order on a tie."""
    name = max(FIGURES, key=lambda f: (abs(errs[f]), -FIGURES.index(f)))
    return name, errs[name]


def within(errs, tol=TOL):
    return all(abs(e) <= tol for e in errs.values())


def shortfalls(sim, s):
    """[(figure, simulated, limit)] of the simulated figures that miss the specification: Ad and UGB under, noise
    over."""
    out = []
    for f in FIGURES:
        low = f == "noise_nv"
        if (sim[f] > s[f]) if low else (sim[f] < s[f]):
            out.append((f, sim[f], s[f]))
    return out


def meets(sim, s):
    """The simulated figures meet the specification: Ad and UGB at least, noise at most."""
    return not shortfalls(sim, s)


# ---------------------------------------------------------------- confirming a refusal

def nearest(env, s, i_tail, count=MAX_CANDIDATES):
    """The designs at the full tail current nearest to meeting Ad, UGB and noise by the tables, over every
    (Li, Ll) of the grid, the pair's width on the constant-power line and the load at LOAD_SEARCH_GM_ID:
    shortfall = the largest of Ad_target/Ad - 1, UGB_target/UGB - 1, IRN/IRN_target - 1 (0 or less meets all
    three). Returns up to `count` designs of distinct (Li, Ll), least shortfall first, and how many points meet
    all three by the tables."""
    nf = np.arange(stage.PAIR_STEP, stage.NF_PAIR_MAX + 1, stage.PAIR_STEP)
    tail = stage.planned_tail(env, i_tail)
    env.irn_target = None
    best = {}
    n_meet = 0
    for l_i, l_l in stage.length_pairs():
        for gm_id in LOAD_SEARCH_GM_ID:
            try:
                nf_l = stage.load_fingers(env, l_l, i_tail / 2, gm_id)
                r, m = stage.solve(env, l_i, nf, l_l, nf_l, i_tail, tail)
            except tables.Uncharacterised:
                continue
            ok = ~m.bad & np.isfinite(r["irn_v"]) & np.isfinite(r["ugb_hz"])
            if not ok.any():
                continue
            short = np.maximum.reduce([s["ad"] / r["ad"] - 1, s["ugb_mhz"] * 1e6 / r["ugb_hz"] - 1,
                                       r["irn_v"] / (s["noise_nv"] * 1e-9) - 1])
            short = np.where(ok, short, np.inf)
            n_meet += int(np.sum(short <= 0))
            k = int(np.argmin(short))
            key = (l_i, l_l)
            if key not in best or short[k] < best[key]["shortfall"]:
                best[key] = {"l_i": l_i, "l_l": l_l, "nf_i": int(nf[k]), "nf_l": nf_l, "nf_t": tail["nf_t"],
                             "shortfall": float(short[k]), "ad": float(r["ad"][k]),
                             "ugb_mhz": float(r["ugb_hz"][k]) / 1e6, "noise_nv": float(r["irn_v"][k]) * 1e9,
                             "ibias": stage.ibias_for(env, i_tail, tail["nf_t"], float(r["vs"][k]))}
    ranked = sorted(best.values(), key=lambda c: (c["shortfall"], c["l_i"], c["l_l"]))
    return ranked[:count], n_meet


# ---------------------------------------------------------------- one row

_SETS = {}


def run_row(item):
    """The whole verification of one row, in its own run folder (a worker's task)."""
    n, s, root = item
    folder = RUNS / f"row_{n:02d}"
    out = {"row": n, "spec": {k: s[k] for k in REQUIRED}}
    t0 = time.perf_counter()
    try:
        try:
            res = stage.size(s, root=root, sets=_SETS)
        except stage.Refused as err:
            out.update(status="refused", binding=err.binding, why=str(err))
            env = stage.Env(_SETS[(s["corner"], s["temp_c"])], s)
            i_tail = stage.tail_current_max(s)
            if err.binding == "bound":
                out["bound"] = err.text
            # no current or no candidate leaves nothing to simulate: unconfirmed, a miss
            if i_tail <= 0:
                out.update(confirmed=False, candidates=[], n_meet_tables=0,
                           unconfirmed_why=f"tail current {i_tail * 1e6:.3g} uA at the power limit")
                return out
            if stage.power_moves(err.binding):
                out["least_power_uw"], _ = stage.least_power_met(s, root=root, sets=_SETS)
            cands, n_meet = nearest(env, s, i_tail)
            out["n_meet_tables"] = n_meet
            out["candidates"] = cands
            if not cands:
                out.update(confirmed=False, unconfirmed_why="no candidate design in the tables")
                return out
            sims = simulate(cands, s, folder)
            for k, c in enumerate(cands, start=1):
                c["sim"] = sims[k]
                c["meets_in_simulation"] = meets(sims[k], s)
            out["confirmed"] = not any(c["meets_in_simulation"] for c in cands)
            return out
        d, nom = res["design"], res["nominal"]
        dsg = {k: d[k] for k in PARAMS}
        dsg["ibias"] = d["ibias"]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "stage.spice").write_text(netlist(d))
        sim = simulate([dsg], s, folder / "sim")[1]
        pred = {"ad": nom["ad"], "ugb_mhz": nom["ugb_hz"] / 1e6, "noise_nv": nom["irn_v"] * 1e9}
        errs = errors(pred, sim)
        out.update(status="sized", design=dsg, pred=pred, sim=sim, errs=errs, within=within(errs),
                   worst=worst(errs), meets=meets(sim, s), short=shortfalls(sim, s), margins=res["margins"],
                   held=res["held"])
        return out
    except (VerifyError, ngspice.NgspiceError, tables.Uncharacterised, specmod.SpecError, ValueError) as err:
        out.update(status="error", why=f"{type(err).__name__}: {err}")
        return out
    finally:
        out["seconds"] = time.perf_counter() - t0


# ---------------------------------------------------------------- the report

def line(r):
    sp = r["spec"]
    head = (f"row {r['row']:2d}: {sp['power_uw']:g} uW, Ad {sp['ad']:g}, UGB {sp['ugb_mhz']:g} MHz, "
            f"{sp['noise_nv']:g} nV/rtHz")
    if r["status"] == "sized":
        p, q, e = r["pred"], r["sim"], r["errs"]
        figs = ", ".join(f"{f} {p[f]:.4g}/{q[f]:.4g} ({100 * e[f]:+.1f}%)" for f in FIGURES)
        kept = ", ".join(f"{k} {100 * r['held'][k]:+.2f}%" for k in stage.HELD)
        sized = max(r["margins"].values())
        verdict = "meets the specification" if r["meets"] else "MISSES the specification: " + ", ".join(
            f"{f} {v:.4g} against {lim:g}" for f, v, lim in r["short"])
        return (f"{head}: sized at margin {100 * sized:.3g}% (held {kept}); predicted/simulated {figs}; "
                f"{'within' if r['within'] else 'MISS'} 15%; the simulated stage {verdict}")
    if r["status"] == "refused":
        cands = "; ".join(f"Li {c['l_i']:g} Ll {c['l_l']:g} Wi {2 * c['nf_i']} nf_l {c['nf_l']}: tables short "
                          f"{100 * c['shortfall']:.0f}%, simulated ad {c['sim']['ad']:.4g}, ugb_mhz "
                          f"{c['sim']['ugb_mhz']:.4g}, noise_nv {c['sim']['noise_nv']:.4g}"
                          + (" MEETS" if c["meets_in_simulation"] else "")
                          for c in r.get("candidates", []) if "sim" in c)
        state = "confirmed" if r["confirmed"] else "UNCONFIRMED"
        if "unconfirmed_why" in r:
            state += f" ({r['unconfirmed_why']})"
        met = least_power_words(r)
        return (f"{head}: refused, {r['why']}; {met}; {r.get('n_meet_tables', 0)} points meet all three by the "
                f"tables; nearest simulated: {cands or 'none'}; refusal {state}")
    return f"{head}: ERROR {r['why']}"


def least_power_words(r):
    """A refused row's least power: where it is met, that none is up to POWER_SPAN times, or not searched."""
    if "least_power_uw" not in r:
        return "least power not searched"
    if r["least_power_uw"] is None:
        return f"not met up to {stage.POWER_SPAN * r['spec']['power_uw']:.4g} uW"
    return f"met from {r['least_power_uw']:.4g} uW"


def summary(results):
    feasible = [r for r in results if r["status"] == "sized"]
    refused = [r for r in results if r["status"] == "refused"]
    errors_ = [r for r in results if r["status"] == "error"]
    within_ = [r for r in feasible if r["within"]]
    confirmed = [r for r in refused if r["confirmed"]]
    unconfirmed = [r for r in refused if not r["confirmed"]]
    denom = len(feasible) + len(unconfirmed) + len(errors_)
    share = len(within_) / denom if denom else 0.0
    short = [r for r in feasible if not r["meets"]]
    misses = [r for r in feasible if not r["within"] or not r["meets"]] + unconfirmed + errors_
    return {"n_rows": len(results), "n_feasible": len(feasible), "n_within_15pct": len(within_),
            "n_sized_meeting_spec": len(feasible) - len(short), "n_sized_missing_spec": len(short),
            "n_refused_confirmed": len(confirmed), "n_refused_unconfirmed": len(unconfirmed),
            "n_errors": len(errors_), "share": share, "misses": sorted(misses, key=lambda r: r["row"])}


def listed(pending_text):
    """Keys of the pending list's rows."""
    return {ln.split()[0] for ln in pending_text.splitlines() if ln.strip() and not ln.lstrip().startswith("#")}


def unlisted(summ, keys, name="grid40"):
    """The misses and the share that the pending list does not hold, as tensyn:<name>:<row> and tensyn:<name>."""
    out = [f"tensyn:{name}:{r['row']}" for r in summ["misses"] if f"tensyn:{name}:{r['row']}" not in keys]
    if summ["share"] < SHARE_MIN and f"tensyn:{name}" not in keys:
        out.append(f"tensyn:{name}")
    return out


def markdown(results, summ, command):
    rows = ["| row | power (uW) | Ad | UGB (MHz) | noise (nV/rtHz) | outcome | margin (%) | Ad pred/sim | "
            "UGB pred/sim | noise pred/sim | worst error |", "|---|" + "---|" * 10]
    for r in results:
        sp = r["spec"]
        cells = [str(r["row"]), f"{sp['power_uw']:g}", f"{sp['ad']:g}", f"{sp['ugb_mhz']:g}", f"{sp['noise_nv']:g}"]
        if r["status"] == "sized":
            p, q = r["pred"], r["sim"]
            f, e = r["worst"]
            miss = "; ".join(f"{g} {v:.4g} against {lim:g}" for g, v, lim in r["short"])
            cells += ["sized" + ("" if r["within"] else ", MISS 15%") + (f", MISSES: {miss}" if miss else ""),
                      f"{100 * max(r['margins'].values()):.3g}",
                      f"{p['ad']:.4g} / {q['ad']:.4g}",
                      f"{p['ugb_mhz']:.4g} / {q['ugb_mhz']:.4g}", f"{p['noise_nv']:.4g} / {q['noise_nv']:.4g}",
                      f"{f} {100 * e:+.1f}%"]
        elif r["status"] == "refused":
            best = min((c for c in r.get("candidates", []) if "sim" in c), default=None,
                       key=lambda c: c["shortfall"])
            sim = (f"nearest simulated: Ad {best['sim']['ad']:.3g}, UGB {best['sim']['ugb_mhz']:.3g}, noise "
                   f"{best['sim']['noise_nv']:.3g}") if best else "no candidate in the tables"
            met = least_power_words(r)
            cells += [f"refused ({r['binding']}), {'confirmed' if r['confirmed'] else 'UNCONFIRMED'}; {met}", "",
                      sim, "", "", ""]
        else:
            cells += ["ERROR: " + r["why"][:80], "", "", "", "", ""]
        rows.append("| " + " | ".join(cells) + " |")
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(prog="tensyn verify", description="size, simulate and judge a file of specifications "
                                 "(use case 1)")
    ap.add_argument("csv")
    ap.add_argument("--jobs", type=int, default=1, help="rows at once, one ngspice thread each")
    ap.add_argument("--root", default=str(tables.ROOT), help="table sets")
    ap.add_argument("--pending", default=str(PENDING))
    ap.add_argument("--doc", help="write the table of this run as markdown here")
    a = ap.parse_args(argv)
    t0 = time.perf_counter()
    try:
        rows, defaulted = read_csv(a.csv)
        tables.load("tt", 27, Path(a.root))
        keys = listed(Path(a.pending).read_text())
        # the junction cards are read once here, so that no two workers write their cache at once
        for device in junction.MODELS:
            junction.card(device, "tt", stage.TAIL_L_UM)
    except (VerifyError, tables.Uncharacterised, OSError, ngspice.NgspiceError) as err:
        print(f"tensyn verify: {err}", file=sys.stderr)
        return 2
    for c in defaulted:
        print(f"tensyn verify: {c} not in {a.csv}: every row takes {OPTIONAL[c]:g}")
    items = [(n, s, Path(a.root)) for n, s in rows]
    if a.jobs > 1:
        with ProcessPoolExecutor(max_workers=a.jobs) as pool:
            results = list(pool.map(run_row, items))
    else:
        results = [run_row(it) for it in items]
    for r in results:
        print(line(r))
    summ = summary(results)
    for k in ("n_rows", "n_feasible", "n_sized_meeting_spec", "n_sized_missing_spec", "n_within_15pct",
              "n_refused_confirmed", "n_refused_unconfirmed", "n_errors"):
        print(f"{k} = {summ[k]}")
    print(f"share_pct = {100 * summ['share']:.1f}")
    print(f"use case 1 {'holds' if summ['share'] >= SHARE_MIN else 'does not hold'}: "
          f"{summ['n_within_15pct']} within 15% of {summ['n_feasible']} sized + {summ['n_refused_unconfirmed']} "
          f"unconfirmed refusals + {summ['n_errors']} errors")
    for r in summ["misses"]:
        print(f"miss: {line(r)}")
    elapsed = time.perf_counter() - t0
    print(f"seconds = {elapsed:.1f} with {a.jobs} job(s)")
    if a.doc:
        command = f"tensyn verify {a.csv} --jobs {a.jobs} --doc {a.doc}"
        doc = Path(a.doc)
        doc.write_text("\n".join(doc_head(command, summ, elapsed, a.jobs, doc) + markdown(results, summ, command))
                       + "\n")
    missing = unlisted(summ, keys, Path(a.csv).stem)
    if missing:
        print(f"tensyn verify: not listed in {a.pending}: {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


def doc_head(command, summ, elapsed, jobs, doc=None):
    """The document's first lines: the command, date, commit (and whether files other than the document itself
    were changed against it), time and machine."""
    import datetime
    import subprocess
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, cwd=ROOT).stdout
    own = str(Path(doc).resolve().relative_to(ROOT)) if doc and Path(doc).resolve().is_relative_to(ROOT) else None
    dirty = [ln for ln in status.splitlines() if ln.strip() and ln[3:].strip() != own]
    when = datetime.date.today().isoformat()
    title = {"grid40": "The grid of 40 (use case 1)", "draw20": "Twenty specifications drawn at random (use case 1)"}
    stem = Path(doc).stem if doc else "grid40"
    return [f"# {title.get(stem, stem)}", "",
            f"Written by `{command}`, {when}, at {rev or 'an unknown commit'}"
            f"{' with uncommitted changes' if dirty else ''}, {elapsed:.0f} s with {jobs} job(s) on "
            f"{os.cpu_count()} cores.", "",
            f"n_feasible = {summ['n_feasible']}, n_sized_meeting_spec = {summ['n_sized_meeting_spec']}, "
            f"n_sized_missing_spec = {summ['n_sized_missing_spec']}, "
            f"n_within_15pct = {summ['n_within_15pct']}, n_refused_confirmed = "
            f"{summ['n_refused_confirmed']}, n_refused_unconfirmed = {summ['n_refused_unconfirmed']}, n_errors = "
            f"{summ['n_errors']}; share = {100 * summ['share']:.1f}% (use case 1 holds at 90%). A refusal is "
            f"confirmed only when the designs nearest to meeting it by the tables (at most {MAX_CANDIDATES}) are "
            f"simulated and none meets all three figures; a refusal with nothing to simulate is unconfirmed, and "
            f"an unconfirmed refusal counts as a miss. Of the {summ['n_feasible']} sized, "
            f"{summ['n_sized_meeting_spec']} meet their specification in simulation and "
            f"{summ['n_sized_missing_spec']} miss it; each is sized at the default margin of "
            f"{100 * stage.DEFAULT_MARGIN:g}% on Ad, UGB and noise or at the largest share of it that the tables "
            f"reach (the margin column).", ""]


if __name__ == "__main__":
    sys.exit(main())
