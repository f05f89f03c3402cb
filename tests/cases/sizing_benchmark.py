# Sizing benchmark (not a timed test); run: python3 tests/cases/sizing_benchmark.py [--count 2400] [--seed 20261225] [--out build/bench/sizing.csv]
"""Draws `count` specifications over use case 1's ranges with a fixed seed, sizes each at tt 27 C in full-power
mode (the thesis's procedure, section 6.2; it sized 2400 designs, section 6.3) and writes one CSV row each;
prints the time a specification takes and the refusals by binding constraint as 'name = number'.

Ranges: power_uw log-uniform 50 to 500, ad uniform 10 to 60, ugb_mhz log-uniform 1 to 100, noise_nv
log-uniform 5 to 20, cl_pf 0.5; every other field at its default. The tt 27 C table set is loaded once, its
devices read, before the clock starts, into the `sets` dict that every call shares; only stage.size is timed.
Any exception other than stage.Refused is an error of that specification: counted, the first few printed with
their specification, and the exit is 1.
"""
import argparse
import csv
import sys
import time
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))          # this checkout's tensyn, not whichever one is installed

from tensyn import spec as specmod, stage, tables  # noqa: E402

COLUMNS = ("i", "power_uw", "ad", "ugb_mhz", "noise_nv", "cl_pf", "result", "pred_ad", "pred_ugb_mhz",
           "pred_noise_nv", "li_um", "ll_um", "wi_um", "seconds")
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


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--count", type=int, default=2400)
    ap.add_argument("--seed", type=int, default=20261225)
    ap.add_argument("--out", default="build/bench/sizing.csv")
    args = ap.parse_args(argv)
    if args.count < 1:
        ap.error("--count must be at least 1")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)

    t0 = time.perf_counter()
    ts = tables.load("tt", 27, ROOT / tables.ROOT)
    for device in ("nfet_01v8", "pfet_01v8"):   # the set reads its devices on first use: read them here
        ts.device(device)
    for w_um in tables.RES_WIDTHS_UM:
        ts.resistor(w_um)
    sets = {("tt", 27): ts}
    load_s = time.perf_counter() - t0

    rows, seconds, refused, errors = [], [], {}, []
    feasible = 0
    for k, raw in enumerate(draw(args.count, args.seed)):
        row = {"i": k, **{key: g(raw[key]) for key in ("power_uw", "ad", "ugb_mhz", "noise_nv", "cl_pf")}}
        row.update({key: "" for key in COLUMNS if key not in row})
        t = time.perf_counter()
        try:
            s = specmod.check(raw, f"spec {k}")
            res = stage.size(s, root=ROOT / tables.ROOT, sets=sets)
        except stage.Refused as err:
            dt = time.perf_counter() - t
            refused[err.binding] = refused.get(err.binding, 0) + 1
            row["result"] = err.binding
        except Exception:                  # an error of this specification, never skipped
            dt = time.perf_counter() - t
            errors.append((k, raw, traceback.format_exc().strip().splitlines()[-1]))
            row["result"] = "error"
        else:
            dt = time.perf_counter() - t
            feasible += 1
            nom, d = res["nominal"], res["design"]
            row.update(result="feasible", pred_ad=g(nom["ad"]), pred_ugb_mhz=g(nom["ugb_hz"] * 1e-6),
                       pred_noise_nv=g(nom["irn_v"] * 1e9), li_um=g(d["l_i"]), ll_um=g(d["l_l"]),
                       wi_um=g(d["nf_i"] * stage.FINGER_W_UM))
        row["seconds"] = f"{dt:.4f}"
        seconds.append(dt)
        rows.append(row)

    with open(out, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=COLUMNS)
        w.writeheader()
        w.writerows(rows)

    sec = np.array(seconds)
    n = len(rows)
    print(f"specifications = {n}")
    print(f"seed = {args.seed}")
    print(f"seconds_tables_load = {load_s:.3f}")
    print(f"seconds_total = {sec.sum():.2f}")
    print(f"seconds_per_spec = {sec.mean():.4f}")
    print(f"seconds_per_spec_median = {np.median(sec):.4f}")
    print(f"seconds_per_spec_max = {sec.max():.4f}")
    print(f"refused_share = {sum(refused.values()) / n:.4f}")
    for binding in sorted(refused):
        print(f"refused_{binding.replace(' ', '_')} = {refused[binding]}")
    print(f"feasible = {feasible}")
    print(f"errors = {len(errors)}")
    print(f"csv = {out}")
    for k, raw, last in errors[:ERRORS_SHOWN]:
        print(f"error in spec {k} {raw}: {last}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
