"""The hand check of the ota5t notes against the schematic simulated at tt, 27 C.

Gain by eq. 6.3 of the thesis from the op's gm and gds against the ac bench. Noise by eq. 6.2 with each
device's thermal factor g taken from the tables' noise fit at its own L (read from the design record) and gm/ID
(never fitted from the op it is checked against), against the thermal part of the simulated noise. The op
figures that the notes mark (op) are held here to the values printed there.
"""
import math
import tomllib
from pathlib import Path

import pytest

from tensyn import bench, ngspice, sweep, tables

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "designs/ota5t/ota5t.spice"
K_B = 1.380649e-23
T_K = 300.15
FIGS = ["gm_m1_us", "gds_m2_us", "gm_m4_us", "gds_m4_us", "id_m1_ua", "vds_m1_v", "vdsat_m1_v",
        "gain_10mhz", "vin_10mhz_nv", "pair_thermal_nv", "load_thermal_nv", "flicker_nv"]
_ROLES = {d["role"]: d for d in tomllib.loads((ROOT / "designs/ota5t/design.toml").read_text())["device"]}
PAIR_L_UM, LOAD_L_UM = _ROLES["pair_a"]["l_um"], _ROLES["load_diode"]["l_um"]


@pytest.fixture(scope="module")
def op():
    return ngspice.run(bench.instance(ROOT / "tests/cases/op_noise.sp", NETLIST), ROOT / "build/tests/op_noise", FIGS)


@pytest.fixture(scope="module")
def ac():
    return ngspice.run(bench.instance(ROOT / "benches/ac.sp", NETLIST), ROOT / "build/tests/ac_hand", ["ad"])


@pytest.fixture(scope="module")
def tt27():
    """The tt 27 C tables, built by the sweep if they are not there (a missing sweep fails, never skips)."""
    sweep.ensure_set("tt", 27, tables.ROOT, runs=ROOT / "build/tests/hand_sizing_sweep")
    return tables.load("tt", 27, tables.ROOT)


def test_gain_eq_6_3(op, ac):
    ad_hand = op["gm_m1_us"] / (op["gds_m2_us"] + op["gds_m4_us"])
    assert ad_hand == pytest.approx(ac["ad"], rel=0.03)


def thermal_factors(op, tt27):
    """g of the pair (nfet) and of the load (pfet), each at its own L, from the tables at each one's gm/ID."""
    gm_id_pair = op["gm_m1_us"] / op["id_m1_ua"]
    gm_id_load = op["gm_m4_us"] / op["id_m1_ua"]      # the load carries the pair's current
    g_i = tt27.device("nfet_01v8").noise_fit(PAIR_L_UM, gm_id_pair)["thermal_g"]
    g_l = tt27.device("pfet_01v8").noise_fit(LOAD_L_UM, gm_id_load)["thermal_g"]
    return g_i, g_l


def test_noise_eq_6_2_with_table_factors(op, tt27):
    """Eq. 6.2 with each device's own factor: v^2 = (16/3) kT/gmi (g_i + g_l gml/gmi), against the pair's and
    the load's simulated thermal noise. At tt 27 C the tables give g_i 2.03 and g_l 1.52 here, and the hand
    value reads 11.93 against 11.88 nV/rtHz simulated (+0.4%). A tolerance of 3% fails a factor of 2 and a
    dropped (1 + gml/gmi), which reads 10.72 nV/rtHz (-9.8%)."""
    g_i, g_l = thermal_factors(op, tt27)
    gmi, gml = op["gm_m1_us"] * 1e-6, op["gm_m4_us"] * 1e-6
    pair_v2 = 16 / 3 * K_B * T_K / gmi * g_i                 # V^2/Hz
    load_v2 = 16 / 3 * K_B * T_K / gmi * g_l * gml / gmi     # V^2/Hz
    sim_nv = math.hypot(op["pair_thermal_nv"], op["load_thermal_nv"])
    assert math.sqrt(pair_v2) * 1e9 == pytest.approx(op["pair_thermal_nv"], rel=0.03)
    assert math.sqrt(load_v2) * 1e9 == pytest.approx(op["load_thermal_nv"], rel=0.03)
    assert math.sqrt(pair_v2 + load_v2) * 1e9 == pytest.approx(sim_nv, rel=0.03)
    dropped = math.sqrt(pair_v2) * 1e9                        # the factor (1 + gml/gmi) left out
    assert dropped != pytest.approx(sim_nv, rel=0.03)


def test_pair_in_saturation_at_vcm(op):
    """The pair's diode-side device keeps VDS above VDsat + 50 mV at the fixture's operating point."""
    assert op["vds_m1_v"] > op["vdsat_m1_v"] + 0.05


# The figures that the notes mark (op), as printed there, from tests/cases/op_noise.sp at tt, 27 C.
NOTES_OP = {"gm_m1_us": 390.79, "id_m1_ua": 15.97, "gm_m4_us": 124.51, "gds_m2_us": 6.75, "gds_m4_us": 0.51,
            "flicker_nv": 3.36}


@pytest.mark.parametrize("name", sorted(NOTES_OP))
def test_notes_op_figures(op, name):
    """Each (op) figure of the notes against the op, to the digits printed (half a unit of the last digit)."""
    printed = NOTES_OP[name]
    digits = len(f"{printed}".split(".")[1])
    assert abs(op[name] - printed) <= 0.5 * 10 ** -digits


def test_notes_op_ratios(op):
    """gm/ID of the pair 24.5 /V, gm_l/gm_i 0.319, Ad 53.8 by eq. 6.3: the notes' (op) ratios."""
    assert op["gm_m1_us"] / op["id_m1_ua"] == pytest.approx(24.5, abs=0.05)
    assert op["gm_m4_us"] / op["gm_m1_us"] == pytest.approx(0.319, abs=0.005)
    assert op["gm_m1_us"] / (op["gds_m2_us"] + op["gds_m4_us"]) == pytest.approx(53.8, abs=0.5)
