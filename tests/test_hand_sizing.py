"""The hand arithmetic of designs/ota5t/README.md against the schematic simulated at tt, 27 C.

Gain by eq. 6.3 of the thesis from the op's gm and gds against the ac bench; noise by eq. 6.2 with the
kit's thermal factor g = 2.0 (the README's figure) against the thermal part of the simulated noise.
"""
import math
from pathlib import Path

import pytest

from tensyn import bench, ngspice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "designs/ota5t/ota5t.spice"
K_B = 1.380649e-23
FIGS = ["gm_m1_us", "gds_m2_us", "gm_m4_us", "gds_m4_us", "id_m1_ua", "vds_m1_v", "vdsat_m1_v",
        "gain_10mhz", "vin_10mhz_nv", "pair_thermal_nv", "load_thermal_nv", "flicker_nv"]


@pytest.fixture(scope="module")
def op():
    return ngspice.run(bench.instance(ROOT / "tests/cases/op_noise.sp", NETLIST), ROOT / "build/tests/op_noise", FIGS)


@pytest.fixture(scope="module")
def ac():
    return ngspice.run(bench.instance(ROOT / "benches/ac.sp", NETLIST), ROOT / "build/tests/ac_hand", ["ad"])


def test_gain_eq_6_3(op, ac):
    ad_hand = op["gm_m1_us"] / (op["gds_m2_us"] + op["gds_m4_us"])
    ad_sim = ac["ad"][0] if isinstance(ac["ad"], list) else ac["ad"]
    assert ad_hand == pytest.approx(ad_sim, rel=0.03)


def test_noise_eq_6_2_with_kit_factor(op):
    """(16/3) kT/gmi * g * (1 + gml/gmi), g = 2.0, against the pair's and the load's simulated thermal noise."""
    gmi, gml = op["gm_m1_us"] * 1e-6, op["gm_m4_us"] * 1e-6
    hand = math.sqrt(16 / 3 * K_B * 300.15 / gmi * 2.0 * (1 + gml / gmi)) * 1e9
    sim = math.hypot(op["pair_thermal_nv"], op["load_thermal_nv"])
    assert hand == pytest.approx(sim, rel=0.05)


def test_pair_in_saturation_at_vcm(op):
    """The pair's diode-side device keeps VDS above VDsat + 50 mV at the fixture's operating point."""
    assert op["vds_m1_v"] > op["vdsat_m1_v"] + 0.05
