# --------------------------------------------------------------------------------------------------------------
# test_mismatch.py  offset sigma from the kit's matching constants
# --------------------------------------------------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import pytest

from tensyn import bias, mismatch, ngspice

ROOT = Path(__file__).resolve().parent.parent
KIT = ngspice.kit_library().parent / "continuous"
A_N, A_P = 3.356e-3, 5.856e-3          # models_global.spice, sw_mm_vth0_...


def nfet_terms(l_um, w_um):
    return (0.008 * 8 / l_um + 0.992) * (0.035 * 7 / w_um + 0.965) * (0.001 * 56 / (w_um * l_um) + 0.999)


def copy_kit(tmp_path):
    for name in ("models_global.spice", "models_fet.spice"):
        shutil.copy(KIT / name, tmp_path / name)
    return tmp_path


# ---------------------------------------------------------------- constants and one device

def test_constants_from_the_kit():
    assert mismatch.constant("nfet_01v8") == pytest.approx(A_N)
    assert mismatch.constant("pfet_01v8") == pytest.approx(A_P)


def test_nfet_sigma_by_hand():
    got = mismatch.sigma_vt("nfet_01v8", 0.25, 2.0, 60)
    assert got == pytest.approx(A_N / math.sqrt(0.25 * 2 * 60) * nfet_terms(0.25, 2.0), rel=1e-9)


def test_pfet_takes_no_geometry_terms():
    assert mismatch.sigma_vt("pfet_01v8", 0.75, 2.0, 2) == pytest.approx(A_P / math.sqrt(0.75 * 2 * 2), rel=1e-9)


@pytest.mark.parametrize("short, long", [(0.5, 1.0), (1.0, 2.0)])
def test_longer_device_matches_better(short, long):
    assert mismatch.sigma_vt("pfet_01v8", long, 2.0, 4) < mismatch.sigma_vt("pfet_01v8", short, 2.0, 4)
    assert mismatch.sigma_vt("nfet_01v8", long, 2.0, 4) < mismatch.sigma_vt("nfet_01v8", short, 2.0, 4)


def test_more_fingers_match_better():
    assert mismatch.sigma_vt("nfet_01v8", 0.5, 2.0, 16) == pytest.approx(
        mismatch.sigma_vt("nfet_01v8", 0.5, 2.0, 4) / 2, rel=1e-9)


# ---------------------------------------------------------------- the stage's offset

PAIR = {"model": "nfet_01v8", "l_um": 0.25, "nf": 60}
LOAD = {"model": "pfet_01v8", "l_um": 0.75, "nf": 2}


def test_offset_by_hand():
    sp = A_N / math.sqrt(0.25 * 2 * 60) * nfet_terms(0.25, 2.0)
    sl = A_P / math.sqrt(0.75 * 2 * 2)
    want = math.sqrt(2 * sp ** 2 + 2 * (0.36 * sl) ** 2)
    assert float(mismatch.offset_sigma(PAIR, LOAD, 0.36)) == pytest.approx(want, rel=1e-9)


def test_ratio_weighs_the_load_not_the_pair():
    a = float(mismatch.offset_sigma(PAIR, LOAD, 0.36))
    b = float(mismatch.offset_sigma(LOAD, PAIR, 0.36))
    assert a != pytest.approx(b, rel=1e-3)
    assert float(mismatch.offset_sigma(PAIR, LOAD, 0.5)) > a > float(mismatch.offset_sigma(PAIR, LOAD, 0.2))


# ---------------------------------------------------------------- unreadable kit files

def test_missing_file_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="cannot be read"):
        mismatch.constant("nfet_01v8", tmp_path)


def test_missing_constant_fails(tmp_path):
    kit = copy_kit(tmp_path)
    path = kit / "models_global.spice"
    name = "sw_mm_vth0_sky130_fd_pr__pfet_01v8"
    path.write_text(path.read_text().replace(f"{name} =", f"{name}_x ="))
    with pytest.raises(mismatch.MismatchError, match="no matching constant"):
        mismatch.constant("pfet_01v8", kit)


def test_zero_constant_fails(tmp_path):
    kit = copy_kit(tmp_path)
    path = kit / "models_global.spice"
    path.write_text(path.read_text().replace("sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03",
                                             "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 0.0"))
    with pytest.raises(mismatch.MismatchError, match="not a sigma"):
        mismatch.constant("nfet_01v8", kit)


def test_garbled_geometry_fails(tmp_path):
    kit = copy_kit(tmp_path)
    path = kit / "models_fet.spice"
    path.write_text(path.read_text().replace("(0.008*8/l+0.992)", "(0.008*8/l+x)"))
    with pytest.raises(mismatch.MismatchError, match="geometry terms"):
        mismatch.geometry_terms("nfet_01v8", kit)


def test_unknown_model_and_no_device_fail():
    with pytest.raises(mismatch.MismatchError, match="no matching constant"):
        mismatch.constant("nfet_nokit")
    with pytest.raises(mismatch.MismatchError, match="no device"):
        mismatch.sigma_vt("nfet_01v8", 0.5, 2.0, 0)


# ---------------------------------------------------------------- the resistor's sheet corners

def test_sheet_factors_from_the_kit():
    assert bias.sheet_factors("typ") == (1.0, 1.0)
    assert bias.sheet_factors("high") == pytest.approx((2300 / 2000, 1.125))
    assert bias.sheet_factors("low") == pytest.approx((1700 / 2000, 0.875))


def test_sheet_factors_refuse_unknown_and_garbled(tmp_path):
    with pytest.raises(bias.BiasError, match="not one of"):
        bias.sheet_factors("nokit")
    for name in ("nom", "high"):
        shutil.copy(KIT / f"parameters_res_{name}.spice", tmp_path / f"parameters_res_{name}.spice")
    path = tmp_path / "parameters_res_high.spice"
    path.write_text(path.read_text().replace("{2000.0+corner_factor*300.0}", "{2000.0+300.0}"))
    with pytest.raises(bias.BiasError, match="no line"):
        bias.sheet_factors("high", str(tmp_path))
    with pytest.raises(bias.BiasError, match="cannot be read"):
        bias.sheet_factors("low", str(tmp_path))


# ---------------------------------------------------------------- the sizing's offset step

def stage_env():
    from tensyn import spec, stage, sweep, tables
    sweep.ensure_set("tt", 27, tables.ROOT, runs=ROOT / "build/tests/mismatch/sweep")
    s = spec.check({"power_uw": 100.0, "ad": 30.0, "ugb_mhz": 30.0, "noise_nv": 20.0, "cl_pf": 0.5})
    return stage, stage.Env(tables.load("tt", 27), s), spec.targets(s)


def test_offset_step_just_past_its_aim():
    stage, env, tg = stage_env()
    free = stage.try_lengths(env, {**tg, "offset_v": None}, 0.5, 1.0, 25e-6)
    met = stage.try_lengths(env, {**tg, "offset_v": free["offset_v"] * (1 + 1e-3)}, 0.5, 1.0, 25e-6)
    assert met["nf_i"] == free["nf_i"]
    try:
        past = stage.try_lengths(env, {**tg, "offset_v": free["offset_v"] * (1 - 1e-3)}, 0.5, 1.0, 25e-6)
    except stage.Refused as err:
        assert err.binding == "offset" and err.best["figure"] == "offset_mv"
    else:
        assert past["nf_i"] > free["nf_i"] and past["offset_v"] <= free["offset_v"] * (1 - 1e-3)


def test_offset_step_refuses_out_of_reach():
    stage, env, tg = stage_env()
    with pytest.raises(stage.Refused, match="offset sigma reads at least"):
        stage.try_lengths(env, {**tg, "offset_v": 1e-5}, 0.5, 1.0, 25e-6)


# ---------------------------------------------------------------- the estimate against a 40-sample run

# offset_sigma of `signoff sim signoff/ota5t.toml offset --samples 40` at dd41488 (extracted, 40 fixed-seed
# samples at tt)
SIGMA_40_MV = 1.2243
RECORD = ROOT / "designs/ota5t/design.toml"


def test_record_estimate_by_hand_and_against_forty_samples():
    import tomllib
    rec = tomllib.loads(RECORD.read_text())
    pair = next(d for d in rec["device"] if d["role"] == "pair_a")
    load = next(d for d in rec["device"] if d["role"] == "load_diode")
    assert (pair["l_um"], pair["nf"], load["l_um"], load["nf"]) == (0.25, 100, 1.0, 4), \
        "the design changed: run the offset row again and write its sigma here"
    pred = rec["predicted"]
    sp = A_N / math.sqrt(0.25 * 2 * 100) * nfet_terms(0.25, 2.0)
    sl = A_P / math.sqrt(1.0 * 2 * 4)
    hand = math.sqrt(2 * sp ** 2 + 2 * (sl * pred["gm_l_us"] / pred["gm_i_us"]) ** 2) * 1e3
    assert pred["offset_mv"] == pytest.approx(hand, rel=0.02)
    assert pred["offset_mv"] == pytest.approx(SIGMA_40_MV, rel=0.15)
