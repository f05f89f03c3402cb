# --------------------------------------------------------------------------------------------------------------
# test_mismatch.py  offset sigma from the kit's matching constants
# --------------------------------------------------------------------------------------------------------------
import math
import shutil

import pytest

from tensyn import bias, mismatch, ngspice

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
    path.write_text(path.read_text().replace("sw_mm_vth0_sky130_fd_pr__pfet_01v8 =", "sw_mm_vth0_sky130_fd_pr__pfet_01v8_x ="))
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
