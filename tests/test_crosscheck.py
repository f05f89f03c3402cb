"""Cross-checks of figures that sign-off also measures, by a second fixture or a hand sum (DR1, DR14).

Each runs the schematic netlist of ota5t at tt, 27 C in ngspice, in its own folder under build/tests/.
"""
from pathlib import Path

import pytest

from tensyn import bench, ngspice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "designs/ota5t/ota5t.spice"
RUNS = ROOT / "build/tests"


def params_file():
    out = {}
    for line in (ROOT / "benches/ota5t_params.spice").read_text().splitlines():
        if line.startswith(".param"):
            name, _, value = line[len(".param"):].partition("=")
            out[name.strip()] = float(value)
    return out


def test_ac_against_balun_fixture():
    """Ad and UGB of the ac bench against an ideal balun with a DC servo search: within 2%."""
    ac = ngspice.run(bench.instance(ROOT / "benches/ac.sp", NETLIST), RUNS / "ac_tt27",
                     ["ad", "ugb_mhz", "vinn_rel_db"])
    bal = ngspice.run(bench.instance(ROOT / "tests/cases/ac_balun.sp", NETLIST), RUNS / "ac_balun_tt27",
                      ["ad_balun", "ugb_balun_mhz", "vout_servo"])
    ad = ac["ad"]
    assert not isinstance(ad, list), "the ac bench prints ad once a run"
    assert abs(bal["vout_servo"] - params_file()["vcm"]) < 1e-3, "servo missed vcm"
    assert ac["vinn_rel_db"] <= -100
    assert ad == pytest.approx(bal["ad_balun"], rel=0.02)
    assert ac["ugb_mhz"] == pytest.approx(bal["ugb_balun_mhz"], rel=0.02)


def test_power_against_hand_sum():
    """total_uw of the power bench against 1.8 V times the summed drain currents of the op (DR14): within 1%.

    The current drawn from the supplies is the mirror load's (M3 + M4, which is the tail's), the reference's
    lvt pfets' (M11, M12, M13 of the core, M16, M17, M18 of the VGS/R branch, M22 of the start-up's sense node;
    M13 and M18 feed the diode M6) and the two spare sinks' (M7, M8); the tail M5 returns the stage's current and
    must agree with M3 + M4.
    """
    p = ngspice.run(bench.instance(ROOT / "benches/power.sp", NETLIST), RUNS / "power_tt27",
                    ["total_uw", "stage_ua"])
    ids = ngspice.run(bench.instance(ROOT / "tests/cases/power_opsum.sp", NETLIST), RUNS / "opsum_tt27",
                      [f"id_m{i}_ua" for i in (3, 4, 5, 6, 7, 8, 11, 12, 13, 16, 17, 18, 22)])
    stage = ids["id_m3_ua"] + ids["id_m4_ua"]
    assert stage == pytest.approx(ids["id_m5_ua"], rel=0.005)
    assert ids["id_m13_ua"] + ids["id_m18_ua"] == pytest.approx(ids["id_m6_ua"], rel=0.005)
    ref = sum(ids[f"id_m{i}_ua"] for i in (11, 12, 13, 16, 17, 18, 22))
    hand_uw = 1.8 * (stage + ref + ids["id_m7_ua"] + ids["id_m8_ua"])
    assert p["total_uw"] == pytest.approx(hand_uw, rel=0.01)
    assert p["stage_ua"] == pytest.approx(stage, rel=0.01)
