# --------------------------------------------------------------------------------------------------------------
# test_noise_split.py  the stage's noise split by device against ngspice
# --------------------------------------------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import pytest

from tensyn import spec, sweep, tables

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/tests/noise_split"
ROW22 = {"power_uw": 158, "ad": 60, "ugb_mhz": 1, "noise_nv": 20, "cl_pf": 0.5}


def script():
    loc = importlib.util.spec_from_file_location("noise_split", ROOT / "tests/cases/noise_split.py")
    mod = importlib.util.module_from_spec(loc)
    loc.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def row22():
    sweep.ensure_set("tt", 27, tables.ROOT, runs=RUNS / "sweep")
    sets = {("tt", 27): tables.load("tt", 27, tables.ROOT)}
    s = spec.check(dict(ROW22))
    return script().split(22, s, RUNS / "row_22", sets)


def test_model_split_sums_to_its_total(row22):
    """The model's device terms, summed by hand, give the model's input noise."""
    d, model, sim = row22
    total = sum(model[dev][part] for dev in model if dev != "total" for part in ("thermal", "flicker"))
    assert total == pytest.approx(model["total"], rel=1e-9, abs=0)
    assert 2 * total != pytest.approx(model["total"], rel=0.05, abs=0)
    assert total - model["m1"]["thermal"] != pytest.approx(model["total"], rel=0.05, abs=0)


def test_simulated_split_sums_to_the_input_noise(row22):
    """ngspice's device terms, summed by hand, give its input noise within 0.5%."""
    d, model, sim = row22
    devs = script().DEVICES
    total = sum(sim[f"{dev}_{part}_nv2hz"] for dev in devs for part in ("thermal", "flicker", "other"))
    assert math.sqrt(total) == pytest.approx(sim["vin_nv"], rel=0.005)
    for dev in devs:
        parts = sum(sim[f"{dev}_{part}_nv2hz"] for part in ("thermal", "flicker", "other"))
        assert parts == pytest.approx(sim[f"{dev}_total_nv2hz"], rel=0.005)


TAIL_MISS = pytest.mark.xfail(strict=True, raises=AssertionError,
                              reason="listed miss tensyn:noise_tail_path: the tail path's noise reads 57 to 65% "
                                     "under ngspice's at grid row 22 (0.3% of the input noise power there)")


@pytest.mark.parametrize("dev, part", [("m1", "thermal"), ("m2", "thermal"), ("m1", "flicker"), ("m2", "flicker"),
                                       ("m3", "thermal"), ("m4", "thermal"),
                                       pytest.param("m5", "thermal", marks=TAIL_MISS),
                                       pytest.param("m6", "thermal", marks=TAIL_MISS)])
def test_model_term_against_simulation(row22, dev, part):
    """Each term of the model against ngspice's at row 22, within 5%: a factor of 2 or a term put on the wrong
    device fails."""
    d, model, sim = row22
    got, want = model[dev][part] * 1e18, sim[f"{dev}_{part}_nv2hz"]
    print(f"{dev} {part}: model {got:.4g}, ngspice {want:.4g} nV^2/Hz ({100 * (got / want - 1):+.2f}%)")
    assert got == pytest.approx(want, rel=0.05, abs=0)
