"""A second simulation of the grid's own figures at one grid point (use case 1; design review DR1).

Row 22 of the grid of 40 (158 uW, Ad 60, UGB 1 MHz, noise 20 nV/rtHz, CL 0.5 pF) is sized at tt 27 C and
simulated as `tensyn verify` does it (the shared open-loop fixture, `verify.simulate`). Its Ad and UGB are
compared with an ideal balun whose DC input a servo search sets (tests/cases/stage_balun.sp), within 2%; its
noise with eq. 6.2 of the thesis, v^2 = (16/3) kT/gmi (g_i + g_l gml/gmi), from the simulated gm of M1 and M4
and each device's thermal factor g from the tables' noise fit at its own L and gm/ID (tests/cases/
stage_op_noise.sp), against the pair's and the load's simulated thermal noise, within 3%. A factor of 2, a
swapped input or a dropped (1 + gml/gmi) falls outside these. Each deck runs in its own folder under
build/tests/, one ngspice thread.
"""
import math
from pathlib import Path

import pytest

from tensyn import ngspice, spec, stage, tables, verify

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/tests/grid_second"
K_B = 1.380649e-23
ROW22 = {"power_uw": 158, "ad": 60, "ugb_mhz": 1, "noise_nv": 20, "cl_pf": 0.5}
OP_FIGS = ["gm_m1_us", "gm_m4_us", "id_m1_ua", "id_m4_ua", "vout_v", "gain_fn", "vin_fn_nv", "pair_thermal_nv",
           "load_thermal_nv", "flicker_nv"]


def instance(deck_path, dsg, s):
    """A deck of tests/cases/ made runnable for the sized stage, with verify's header."""
    title, _, body = Path(deck_path).read_text().partition("\n")
    return verify.deck_head(dsg, s, title) + body.replace("$ROOT", str(ROOT))


@pytest.fixture(scope="module")
def row22():
    s = spec.check(dict(ROW22))
    rows, _ = verify.read_csv(ROOT / "tests/cases/grid40.csv")
    grid = dict(rows)[22]
    assert {k: grid[k] for k in ROW22} == {k: float(v) for k, v in ROW22.items()}, "row 22 of the grid moved"
    res = stage.size(s)
    d = res["design"]
    dsg = {k: d[k] for k in verify.PARAMS}
    dsg["ibias"] = d["ibias"]
    return s, dsg, res["nominal"]


@pytest.fixture(scope="module")
def grid(row22):
    s, dsg, _ = row22
    return verify.simulate([dsg], s, RUNS / "grid")[1]


@pytest.fixture(scope="module")
def balun(row22):
    s, dsg, _ = row22
    return ngspice.run(instance(ROOT / "tests/cases/stage_balun.sp", dsg, s), RUNS / "balun",
                       ["ad_balun", "ugb_balun_mhz", "vout_servo", "phase_balun_deg"])


@pytest.fixture(scope="module")
def op(row22):
    s, dsg, _ = row22
    return ngspice.run(instance(ROOT / "tests/cases/stage_op_noise.sp", dsg, s), RUNS / "op_noise", OP_FIGS)


def test_header_is_verify_deck(row22):
    """`verify.deck_head` is the head that `verify.deck` writes (after the title), netlist included."""
    s, dsg, _ = row22
    ours = verify.deck_head(dsg, s, "title").splitlines()[1:]
    theirs = verify.deck([dsg], s).splitlines()[1:1 + len(ours)]
    assert ours == theirs


def test_ad_ugb_against_balun(row22, grid, balun):
    s, dsg, nom = row22
    print(f"\nrow 22 design: {dsg}")
    print(f"fixture: ad = {grid['ad']:.5g}, ugb_mhz = {grid['ugb_mhz']:.5g}, noise_nv = {grid['noise_nv']:.5g}")
    print(f"balun: ad_balun = {balun['ad_balun']:.5g}, ugb_balun_mhz = {balun['ugb_balun_mhz']:.5g}, "
          f"vout_servo = {balun['vout_servo']:.6g}, phase_balun_deg = {balun['phase_balun_deg']:.3g}")
    print(f"predicted: ad = {nom['ad']:.5g}, ugb_mhz = {nom['ugb_hz'] / 1e6:.5g}, noise_nv = {nom['irn_v'] * 1e9:.5g}")
    assert abs(balun["vout_servo"] - s["vcm_v"]) < 1e-3, "servo missed vcm"
    assert abs(balun["phase_balun_deg"]) < 5, "vout is not in phase with vinp - vinn at 1 Hz: a swapped input"
    assert grid["ad"] == pytest.approx(balun["ad_balun"], rel=0.02)
    assert grid["ugb_mhz"] == pytest.approx(balun["ugb_balun_mhz"], rel=0.02)


def test_op_deck_is_the_grid_fixture(row22, grid, op):
    """The op/noise deck reads the grid bench's input noise: the same fixture, the same netlist. (The fixture
    holds vout at vinn, which sits at vcm less the stage's systematic offset; printed, not judged.)"""
    s = row22[0]
    print(f"\nfixture op: vout_v = {op['vout_v']:.5g} ({1e3 * (op['vout_v'] - s['vcm_v']):+.2f} mV from vcm), "
          f"id_m1_ua = {op['id_m1_ua']:.5g}, id_m4_ua = {op['id_m4_ua']:.5g}; vin_fn_nv = {op['vin_fn_nv']:.5g} "
          f"against the grid bench's noise_nv = {grid['noise_nv']:.5g}")
    assert op["vin_fn_nv"] == pytest.approx(grid["noise_nv"], rel=1e-3)


def test_noise_eq_6_2_with_table_factors(row22, op):
    """Eq. 6.2 with each device's factor g from the tables at its own L and the simulated gm/ID, against the
    pair's and the load's simulated thermal noise: within 3%; a dropped (1 + gml/gmi) must fall outside."""
    s, dsg, _ = row22
    ts = tables.load("tt", 27, tables.ROOT)
    gm_id_i = op["gm_m1_us"] / op["id_m1_ua"]
    gm_id_l = op["gm_m4_us"] / op["id_m4_ua"]
    g_i = ts.device("nfet_01v8").noise_fit(dsg["l_i"], gm_id_i)["thermal_g"]
    g_l = ts.device("pfet_01v8").noise_fit(dsg["l_l"], gm_id_l)["thermal_g"]
    gmi, gml = op["gm_m1_us"] * 1e-6, op["gm_m4_us"] * 1e-6
    t_k = 27 + 273.15
    pair_v2 = 16 / 3 * K_B * t_k / gmi * g_i
    load_v2 = 16 / 3 * K_B * t_k / gmi * g_l * gml / gmi
    hand_nv = math.sqrt(pair_v2 + load_v2) * 1e9
    sim_nv = math.hypot(op["pair_thermal_nv"], op["load_thermal_nv"])
    dropped = math.sqrt(pair_v2) * 1e9
    print(f"\nop: gm_m1_us = {op['gm_m1_us']:.5g}, gm_m4_us = {op['gm_m4_us']:.5g}, id_m1_ua = {op['id_m1_ua']:.5g}, "
          f"gm/ID pair {gm_id_i:.4g} /V, load {gm_id_l:.4g} /V; g_i = {g_i:.4g}, g_l = {g_l:.4g}")
    print(f"noise at {s['noise_freq_mhz']:g} MHz: hand {hand_nv:.4g} nV/rtHz, simulated pair+load thermal "
          f"{sim_nv:.4g} ({100 * (hand_nv / sim_nv - 1):+.2f}%); pair {math.sqrt(pair_v2) * 1e9:.4g} against "
          f"{op['pair_thermal_nv']:.4g}, load {math.sqrt(load_v2) * 1e9:.4g} against {op['load_thermal_nv']:.4g}; "
          f"without (1 + gml/gmi) {dropped:.4g} ({100 * (dropped / sim_nv - 1):+.2f}%); flicker "
          f"{op['flicker_nv']:.4g}, total {op['vin_fn_nv']:.4g}")
    assert math.sqrt(pair_v2) * 1e9 == pytest.approx(op["pair_thermal_nv"], rel=0.03)
    assert math.sqrt(load_v2) * 1e9 == pytest.approx(op["load_thermal_nv"], rel=0.03)
    assert hand_nv == pytest.approx(sim_nv, rel=0.03)
    assert dropped != pytest.approx(sim_nv, rel=0.03)
    assert 2 * hand_nv != pytest.approx(sim_nv, rel=0.03) and hand_nv / 2 != pytest.approx(sim_nv, rel=0.03)
