# --------------------------------------------------------------------------------------------------------------
# compare.py  predicted against simulated figures of a design
# --------------------------------------------------------------------------------------------------------------
import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from tensyn import bench, design, ngspice

ROOT = Path(__file__).resolve().parent.parent


class CompareError(RuntimeError):
    pass


def read_record(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise CompareError(f"{path}: {err}") from None


def parse_signoff_line(text, bench_name, corner="tt"):
    """The line 'BENCH tt: a=1, b=2' of `signoff sim`'s output as {a: 1.0, b: 2.0}."""
    for line in text.splitlines():
        m = re.match(rf"^{re.escape(bench_name)} {corner}: (.*)$", line)
        if not m:
            continue
        out = {}
        for item in m.group(1).split(", "):
            k, eq, v = item.partition("=")
            try:
                value = float(v)
            except ValueError:
                value = None
            if not eq or not k.strip() or value is None or not math.isfinite(value):
                raise CompareError(f"signoff sim {bench_name}: cannot read {item!r} in {line!r}")
            out[k.strip()] = value
        return out
    raise CompareError(f"signoff sim {bench_name}: no line '{bench_name} {corner}: ...' in its output")


def signoff_sim(config, bench_name, corner="tt"):
    """The nominal line of `signoff sim` (extracted netlists) as a dict."""
    run = subprocess.run(["signoff", "sim", str(config), bench_name, "--corner", corner], capture_output=True,
                         text=True, cwd=ROOT)
    if run.returncode != 0:
        raise CompareError(f"signoff sim {bench_name} exited {run.returncode}: {run.stdout[-400:]}{run.stderr[-400:]}")
    return parse_signoff_line(run.stdout, bench_name, corner)


def drawn_area_um2(gds):
    import klayout.db as db
    if not Path(gds).is_file():
        raise CompareError(f"{gds}: no such layout")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as err:
        raise CompareError(f"{gds}: not a readable GDS ({str(err).splitlines()[0]})") from None
    if len(ly.top_cells()) != 1:
        raise CompareError(f"{gds}: expected one top cell, found {len(ly.top_cells())}")
    li = ly.find_layer(235, 4)
    box = ly.top_cells()[0].bbox_per_layer(li) if li is not None else None
    if box is None or box.empty():
        raise CompareError(f"{gds}: no prBoundary (235/4)")
    return box.width() * box.height() * ly.dbu ** 2


def pct(pred, sim):
    """Error of the prediction in %, against the simulated figure."""
    if not _positive(sim):
        raise CompareError(f"simulated figure {sim!r}: not a positive number")
    return 100.0 * (pred / sim - 1.0)


def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def worst_pct(errs):
    """The error farthest from 0, with its sign; the first on a tie."""
    if not errs:
        raise CompareError("no error to take the worst of")
    return max(errs, key=abs)


def tt_extracted(design_path, config):
    rec = read_record(design_path)
    pred = rec.get("predicted")
    if not pred:
        raise CompareError(f"{design_path}: no [predicted] table")
    ac = signoff_sim(config, "ac")
    nz = signoff_sim(config, "noise")
    pw = signoff_sim(config, "power")
    cell = rec["cell"]["name"]
    rows = [("Ad (V/V)", pred["ad"], ac["ad"]), ("UGB (MHz)", pred["ugb_mhz"], ac["ugb_mhz"]),
            ("noise at 10 MHz (nV/rtHz)", pred["noise_nv"], nz["vin_10mhz_nv"]),
            ("power (uW)", pred["power_uw"], pw["total_uw"])]
    if "area_um2" in pred:
        rows.append(("area (um^2)", pred["area_um2"], drawn_area_um2(ROOT / "build" / "gds" / f"{cell}.gds")))
    print(f"{cell} at tt 27 C: predicted ({design_path}) against simulated (signoff sim, extracted)")
    print(f"{'figure':28s} {'predicted':>10s} {'simulated':>10s} {'error %':>8s}")
    for name, p, s in rows:
        print(f"{name:28s} {p:10.4g} {s:10.4g} {pct(p, s):8.2f}")
    return rows


def read_points(rec, where="design"):
    """[(corner, temp_c, {ad, ugb_mhz, tail_ua[, noise_nv]})] from the record's [points] table, whose
    columns must be the ones the sizing writes."""
    pts = rec.get("points")
    if not pts:
        raise CompareError(f"{where}: no [points] table (size with --corners all)")
    if pts.get("columns") != design.POINT_COLUMNS:
        raise CompareError(f"{where}: [points] columns {pts.get('columns')!r}, not {design.POINT_COLUMNS!r}")
    names = ("ad", "ugb_mhz", "tail_ua", "noise_nv")
    out = []
    for key, vals in pts.items():
        if key == "columns":
            continue
        m = re.fullmatch(r"(tt|ss|ff|sf|fs)_(m?)(\d+)", key)
        if not m:
            raise CompareError(f"{where}: [points] key {key!r} is not CORNER_TEMP")
        if not isinstance(vals, list) or len(vals) not in (3, 4) or not all(_positive(v) for v in vals):
            raise CompareError(f"{where}: [points] {key} = {vals!r}: 3 or 4 positive figures wanted")
        temp_c = -int(m.group(3)) if m.group(2) else int(m.group(3))
        out.append((m.group(1), temp_c, dict(zip(names, vals))))
    if not out:
        raise CompareError(f"{where}: [points] holds no point")
    return out


def points(design_path):
    rec = read_record(design_path)
    cell = rec["cell"]["name"]
    netlist = ROOT / "designs" / cell / f"{cell}.spice"
    runs = ROOT / "build" / "compare"
    out = []
    for corner, temp_c, pred in read_points(rec, design_path):
        key = f"{corner}_{temp_c}"
        a = ngspice.run(bench.instance(ROOT / "benches/ac.sp", netlist, corner, temp_c), runs / f"ac_{key}",
                        ["ad", "ugb_mhz"])
        b = ngspice.run(bench.instance(ROOT / "benches/bias.sp", netlist, corner, temp_c), runs / f"bias_{key}",
                        ["tail_ua"])
        row = {"point": f"{corner} {temp_c} C", "ad": (pred["ad"], a["ad"]), "ugb": (pred["ugb_mhz"], a["ugb_mhz"]),
               "tail": (pred["tail_ua"], b["tail_ua"])}
        if "noise_nv" in pred:
            n = ngspice.run(bench.instance(ROOT / "benches/noise.sp", netlist, corner, temp_c), runs / f"noise_{key}",
                            ["vin_10mhz_nv"])
            row["noise"] = (pred["noise_nv"], n["vin_10mhz_nv"])
        out.append(row)
    print("| point | Ad pred | Ad sim | err % | UGB pred (MHz) | UGB sim | err % | tail pred (uA) | tail sim | err % "
          "| noise pred (nV/rtHz) | noise sim | err % |")
    print("|---|" + "---|" * 12)
    for r in out:
        cells = [r["point"]]
        for k in ("ad", "ugb", "tail", "noise"):
            if k in r:
                p, s = r[k]
                cells += [f"{p:.4g}", f"{s:.4g}", f"{pct(p, s):+.1f}"]
            else:
                cells += ["", "", ""]
        print("| " + " | ".join(cells) + " |")
    for k in ("ad", "ugb", "tail", "noise"):
        print(f"{k}_error_pct_worst = {worst_pct([pct(*r[k]) for r in out if k in r]):.2f}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m tensyn.compare",
                                 description="predicted against simulated figures of a sized design")
    ap.add_argument("--design", required=True)
    ap.add_argument("--signoff", help="sign-off configuration: `signoff sim` of ac, noise and power at tt 27 C on "
                                      "the extracted netlist, and the drawn prBoundary")
    ap.add_argument("--points", action="store_true",
                    help="the schematic through the sign-off benches at every point of the record's [points]")
    a = ap.parse_args(argv)
    try:
        if a.points:
            points(a.design)
        elif a.signoff:
            tt_extracted(a.design, a.signoff)
        else:
            raise CompareError("give --signoff CONFIG or --points")
    except (CompareError, ngspice.NgspiceError) as err:
        print(f"compare: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
