"""Predicted against simulated figures of a sized design.

    python -m tensyn.compare --design build/size/design.toml --signoff signoff/ota5t.toml
        tt 27 C, extracted: `signoff sim` of the ac, noise and power benches (the sign-off's own extraction and
        decks), the drawn prBoundary of build/gds/<cell>.gds; prints a table, predicted against simulated.
    python -m tensyn.compare --design designs/ota5t/design.toml --points
        the schematic netlist (designs/<cell>/<cell>.spice) at every point of the record's [points] table,
        through the sign-off benches as the project runs them (`tensyn.bench`): Ad, UGB and tail current at the
        15 points, noise where it is judged; prints a markdown table.

A bench that fails, a figure not printed, or a point missing from the record is an error (exit 1), never a
blank in the table.
"""
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from tensyn import bench, ngspice

ROOT = Path(__file__).resolve().parent.parent


class CompareError(RuntimeError):
    pass


def read_record(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise CompareError(f"{path}: {err}") from None


def signoff_sim(config, bench_name, corner="tt"):
    """The nominal line 'BENCH tt: a=1, b=2' of `signoff sim` (extracted netlists) as a dict."""
    run = subprocess.run(["signoff", "sim", str(config), bench_name, "--corner", corner], capture_output=True,
                         text=True, cwd=ROOT)
    if run.returncode != 0:
        raise CompareError(f"signoff sim {bench_name} exited {run.returncode}: {run.stdout[-400:]}{run.stderr[-400:]}")
    for line in run.stdout.splitlines():
        m = re.match(rf"^{re.escape(bench_name)} {corner}: (.*)$", line)
        if m:
            out = {}
            for item in m.group(1).split(", "):
                k, _, v = item.partition("=")
                out[k.strip()] = float(v)
            return out
    raise CompareError(f"signoff sim {bench_name}: no line '{bench_name} {corner}: ...' in its output")


def drawn_area_um2(gds):
    import klayout.db as db
    if not Path(gds).is_file():
        raise CompareError(f"{gds}: no such layout")
    ly = db.Layout()
    ly.read(str(gds))
    li = ly.find_layer(235, 4)
    if li is None:
        raise CompareError(f"{gds}: no prBoundary (235/4)")
    box = ly.top_cell().bbox_per_layer(li)
    return box.width() * box.height() * ly.dbu ** 2


def pct(pred, sim):
    return 100.0 * (pred / sim - 1.0)


def tt_extracted(design, config):
    rec = read_record(design)
    pred = rec.get("predicted")
    if not pred:
        raise CompareError(f"{design}: no [predicted] table")
    ac = signoff_sim(config, "ac")
    nz = signoff_sim(config, "noise")
    pw = signoff_sim(config, "power")
    cell = rec["cell"]["name"]
    rows = [("Ad (V/V)", pred["ad"], ac["ad"]), ("UGB (MHz)", pred["ugb_mhz"], ac["ugb_mhz"]),
            ("noise at 10 MHz (nV/rtHz)", pred["noise_nv"], nz["vin_10mhz_nv"]),
            ("power (uW)", pred["power_uw"], pw["total_uw"])]
    if "area_um2" in pred:
        rows.append(("area (um^2)", pred["area_um2"], drawn_area_um2(ROOT / "build" / "gds" / f"{cell}.gds")))
    print(f"{cell} at tt 27 C: predicted ({design}) against simulated (signoff sim, extracted)")
    print(f"{'figure':28s} {'predicted':>10s} {'simulated':>10s} {'error %':>8s}")
    for name, p, s in rows:
        print(f"{name:28s} {p:10.4g} {s:10.4g} {pct(p, s):8.2f}")
    return rows


def points(design):
    rec = read_record(design)
    pts = rec.get("points")
    if not pts:
        raise CompareError(f"{design}: no [points] table (size with --corners all)")
    cell = rec["cell"]["name"]
    netlist = ROOT / "designs" / cell / f"{cell}.spice"
    runs = ROOT / "build" / "compare"
    out = []
    for key, vals in pts.items():
        if key == "columns":
            continue
        corner, temp = key.split("_")
        temp_c = int(temp.replace("m", "-"))
        a = ngspice.run(bench.instance(ROOT / "benches/ac.sp", netlist, corner, temp_c), runs / f"ac_{key}",
                        ["ad", "ugb_mhz"])
        b = ngspice.run(bench.instance(ROOT / "benches/bias.sp", netlist, corner, temp_c), runs / f"bias_{key}",
                        ["tail_ua"])
        row = {"point": f"{corner} {temp_c} C", "ad": (vals[0], a["ad"]), "ugb": (vals[1], a["ugb_mhz"]),
               "tail": (vals[2], b["tail_ua"])}
        if len(vals) > 3:
            n = ngspice.run(bench.instance(ROOT / "benches/noise.sp", netlist, corner, temp_c), runs / f"noise_{key}",
                            ["vin_10mhz_nv"])
            row["noise"] = (vals[3], n["vin_10mhz_nv"])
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
        errs = [pct(*r[k]) for r in out if k in r]
        print(f"{k}_error_pct_worst = {max(errs, key=abs):.2f}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m tensyn.compare", description=__doc__.splitlines()[0])
    ap.add_argument("--design", required=True)
    ap.add_argument("--signoff", help="sign-off configuration: tt 27 C, extracted")
    ap.add_argument("--points", action="store_true", help="every point of [points], schematic")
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
