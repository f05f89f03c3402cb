# --------------------------------------------------------------------------------------------------------------
# noise_split.py  stage noise split by device, model against ngspice
# --------------------------------------------------------------------------------------------------------------
# run: python3 tests/cases/noise_split.py [--rows 18,22,34] [--out build/noise_split]
import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tensyn import ngspice, stage, tables, verify  # noqa: E402

DEVICES = ("m1", "m2", "m3", "m4", "m5", "m6")
PARTS = ("thermal", "flicker", "other")
DECK = ROOT / "tests/cases/stage_noise_split.sp"


def figures():
    return ["gain_fn", "vin_nv"] + [f"{d}_{p}_nv2hz" for d in DEVICES for p in PARTS + ("total",)]


def simulated(dsg, s, folder):
    title, _, body = DECK.read_text().partition("\n")
    deck = verify.deck_head(dsg, s, title) + body.replace("$ROOT", str(ROOT))
    return ngspice.run(deck, folder, figures(), name="split")


def split(row, s, folder, sets):
    """The sized design of a grid row, its model split and its simulated split (input-referred, nV^2/Hz)."""
    res = stage.size(s, sets=sets)
    d = res["design"]
    dsg = {k: d[k] for k in verify.PARAMS}
    dsg["ibias"] = d["ibias"]
    env = stage.Env(sets[("tt", 27)], s)
    model = stage.noise_split(env, d)
    sim = simulated(dsg, s, folder)
    return d, model, sim


def main(argv=None):
    ap = argparse.ArgumentParser(description="stage noise split by device, model against ngspice")
    ap.add_argument("--rows", default="18,22,34", help="rows of tests/cases/grid40.csv")
    ap.add_argument("--out", default="build/noise_split")
    a = ap.parse_args(argv)
    rows = dict(verify.read_csv(ROOT / "tests/cases/grid40.csv")[0])
    sets = {("tt", 27): tables.load("tt", 27, ROOT / tables.ROOT)}
    for n in (int(x) for x in a.rows.split(",")):
        s = rows[n]
        d, model, sim = split(n, s, Path(a.out) / f"row_{n:02d}", sets)
        print(f"row {n}: Li {d['l_i']:g} um, Wi {2 * d['nf_i']} um, Ll {d['l_l']:g} um, {d['nf_l']} load fingers, "
              f"{d['nf_t']} tail fingers")
        for dev in DEVICES:
            for part in ("thermal", "flicker"):
                m, q = model[dev][part] * 1e18, sim[f"{dev}_{part}_nv2hz"]
                print(f"row{n}_{dev}_{part}_model_nv2hz = {m:.5g}")
                print(f"row{n}_{dev}_{part}_sim_nv2hz = {q:.5g}")
                print(f"row{n}_{dev}_{part}_error_pct = {100 * (m / q - 1):.2f}")
            print(f"row{n}_{dev}_other_sim_nv2hz = {sim[f'{dev}_other_nv2hz']:.5g}")
        total = math.sqrt(sum(model[dev][part] for dev in DEVICES for part in ("thermal", "flicker"))) * 1e9
        print(f"row{n}_model_nv = {total:.5g}")
        print(f"row{n}_sim_nv = {sim['vin_nv']:.5g}")
        print(f"row{n}_error_pct = {100 * (total / sim['vin_nv'] - 1):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
