# Sizing benchmark (not a timed test); run: python3 tests/cases/sizing_benchmark.py [--count 2400] [--seed 20261225] [--out build/bench/sizing.csv] [--jobs N]
"""Draws `count` specifications over use case 1's ranges with a fixed seed, sizes each at tt 27 C in full-power
mode (the thesis's procedure, section 6.2; it sized 2400 designs, section 6.3) and writes one CSV row each;
prints the time a specification takes and the refusals by binding constraint as 'name = number'.

Ranges: power_uw log-uniform 50 to 500, ad uniform 10 to 60, ugb_mhz log-uniform 1 to 100, noise_nv
log-uniform 5 to 20, cl_pf 0.5; every other field at its default. The tt 27 C table set is loaded once, its
devices read, before the clock starts, into the `sets` dict that every call of a process shares; only
stage.size is timed (with --jobs, in each worker, so a specification's time is on a shared machine). The sizing
holds its default margin; the least-power search that the command line adds to a refusal is not run here.
Any exception other than stage.Refused is an error of that specification: counted, the first few printed with
their specification, and the exit is 1.
"""
import argparse
import csv
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))          # this checkout's tensyn, not whichever one is installed

from tensyn import spec as specmod, stage, tables  # noqa: E402

COLUMNS = ("i", "power_uw", "ad", "ugb_mhz", "noise_nv", "cl_pf", "result", "pred_ad", "pred_ugb_mhz",
           "pred_noise_nv", "li_um", "ll_um", "wi_um", "load_gm_id", "margin", "seconds")
ERRORS_SHOWN = 5


def draw(count, seed):
    """count raw specifications (dicts) from numpy's default_rng(seed), four uniforms a specification drawn
    row by row, so that the first n of a longer run are the n of a shorter one with the same seed."""
    u = np.random.default_rng(seed).random((count, 4))

    def log_uniform(x, lo, hi):
        return float(np.exp(np.log(lo) + x * (np.log(hi) - np.log(lo))))
    return [{"power_uw": log_uniform(a, 50.0, 500.0), "ad": float(10.0 + b * 50.0),
             "ugb_mhz": log_uniform(c, 1.0, 100.0), "noise_nv": log_uniform(d, 5.0, 20.0), "cl_pf": 0.5}
            for a, b, c, d in u]


def g(x):
    return f"{x:.6g}"


_SETS = {}


def load_sets():
    """The tt 27 C set with its devices and resistor widths read, once a process."""
    if not _SETS:
        ts = tables.load("tt", 27, ROOT / tables.ROOT)
        for device in ("nfet_01v8", "pfet_01v8"):   # the set reads its devices on first use: read them here
            ts.device(device)
        for w_um in tables.RES_WIDTHS_UM:
            ts.resistor(w_um)
        _SETS[("tt", 27)] = ts
    return _SETS


def size_one(item):
    """One specification sized and timed: (row, seconds, binding or None, error or None)."""
    k, raw = item
    sets = load_sets()
    row = {"i": k, **{key: g(raw[key]) for key in ("power_uw", "ad", "ugb_mhz", "noise_nv", "cl_pf")}}
    row.update({key: "" for key in COLUMNS if key not in row})
    t = time.perf_counter()
    binding = error = None
    try:
        s = specmod.check(raw, f"spec {k}")
        res = stage.size(s, root=ROOT / tables.ROOT, sets=sets)
    except stage.Refused as err:
        dt = time.perf_counter() - t
        binding = err.binding
        row["result"] = err.binding
    except Exception:                  # an error of this specification, never skipped
        dt = time.perf_counter() - t
        error = traceback.format_exc().strip().splitlines()[-1]
        row["result"] = "error"
    else:
        dt = time.perf_counter() - t
        nom, d = res["nominal"], res["design"]
        row.update(result="feasible", pred_ad=g(nom["ad"]), pred_ugb_mhz=g(nom["ugb_hz"] * 1e-6),
                   pred_noise_nv=g(nom["irn_v"] * 1e9), li_um=g(d["l_i"]), ll_um=g(d["l_l"]),
                   wi_um=g(d["nf_i"] * stage.FINGER_W_UM), load_gm_id=g(d["load_gm_id"]),
                   margin=g(max(res["margins"].values())))
    row["seconds"] = f"{dt:.4f}"
    return row, dt, binding, error


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--count", type=int, default=2400)
    ap.add_argument("--seed", type=int, default=20261225)
    ap.add_argument("--out", default="build/bench/sizing.csv")
    ap.add_argument("--jobs", type=int, default=1, help="worker processes (each times its own specifications)")
    args = ap.parse_args(argv)
    if args.count < 1:
        ap.error("--count must be at least 1")
    if args.jobs < 1:
        ap.error("--jobs must be at least 1")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)

    t0 = time.perf_counter()
    load_sets()
    load_s = time.perf_counter() - t0

    items = list(enumerate(draw(args.count, args.seed)))
    t1 = time.perf_counter()
    if args.jobs > 1:
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            done = list(pool.map(size_one, items, chunksize=8))
    else:
        done = [size_one(it) for it in items]
    wall = time.perf_counter() - t1

    rows, seconds, refused, errors, margins = [], [], {}, [], []
    for (k, raw), (row, dt, binding, error) in zip(items, done):
        rows.append(row)
        seconds.append(dt)
        if binding is not None:
            refused[binding] = refused.get(binding, 0) + 1
        if error is not None:
            errors.append((k, raw, error))
        if row["result"] == "feasible":
            margins.append(float(row["margin"]))
    feasible = len(margins)

    with open(out, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=COLUMNS)
        w.writeheader()
        w.writerows(rows)

    sec = np.array(seconds)
    n = len(rows)
    print(f"specifications = {n}")
    print(f"seed = {args.seed}")
    print(f"jobs = {args.jobs}")
    print(f"seconds_tables_load = {load_s:.3f}")
    print(f"seconds_wall = {wall:.1f}")
    print(f"seconds_total = {sec.sum():.2f}")
    print(f"seconds_per_spec = {sec.mean():.4f}")
    print(f"seconds_per_spec_median = {np.median(sec):.4f}")
    print(f"seconds_per_spec_max = {sec.max():.4f}")
    print(f"refused_share = {sum(refused.values()) / n:.4f}")
    for binding in sorted(refused):
        print(f"refused_{binding.replace(' ', '_')} = {refused[binding]}")
    print(f"feasible = {feasible}")
    print(f"feasible_full_margin = {sum(1 for m in margins if m >= stage.DEFAULT_MARGIN * (1 - 1e-9))}")
    print(f"feasible_part_margin = {sum(1 for m in margins if 0 < m < stage.DEFAULT_MARGIN * (1 - 1e-9))}")
    print(f"feasible_no_margin = {sum(1 for m in margins if m == 0)}")
    print(f"errors = {len(errors)}")
    print(f"csv = {out}")
    for k, raw, last in errors[:ERRORS_SHOWN]:
        print(f"error in spec {k} {raw}: {last}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
