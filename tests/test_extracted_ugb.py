# --------------------------------------------------------------------------------------------------------------
# test_extracted_ugb.py  the record's UGB and tail against the extracted block
# --------------------------------------------------------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "designs/ota5t/design.toml"
TOL = 0.03

# extracted ac.ugb_mhz of `signoff run signoff/ota5t.toml -j 5` and `signoff run signoff/ota5t_crossings.toml
# -j 3` at b33cd18 (2026-12-26), the design this record holds
EXTRACTED_MHZ = {"tt_27": 71.373, "sf_125": 50.4442}
EXTRACTED_CROSSING_MHZ = {"sf_125_rhigh_1v62": 41.8038, "sf_125_rhigh_1v8": 43.8903, "ff_125_rhigh_1v8": 46.0767,
                          "tt_27_1v62": 67.477}


def record():
    return tomllib.loads(RECORD.read_text())


def test_record_is_the_measured_design():
    rec = record()
    pair = next(d for d in rec["device"] if d["role"] == "pair_a")
    load = next(d for d in rec["device"] if d["role"] == "load_diode")
    assert (pair["l_um"], pair["nf"], load["l_um"], load["nf"]) == (0.5, 40, 1.0, 4), \
        "the design changed: run both sign-offs again and write their UGB here"


@pytest.mark.parametrize("point", sorted(EXTRACTED_MHZ))
def test_predicted_ugb_within_three_percent(point):
    got = record()["points"][point][1]
    assert got == pytest.approx(EXTRACTED_MHZ[point], rel=TOL)


@pytest.mark.parametrize("point", sorted(EXTRACTED_CROSSING_MHZ))
def test_predicted_ugb_at_the_crossings(point):
    got = record()["crossings"][point][1]
    assert got == pytest.approx(EXTRACTED_CROSSING_MHZ[point], rel=TOL)


# extracted bias.tail_error_pct of the same crossings run, against tail_nominal_ua = 27.4
EXTRACTED_CROSSING_TAIL_PCT = {"sf_125_rhigh_1v62": -32.6369, "fs_m40_rlow_1v8": 23.6041, "tt_27_1v62": -7.08635}


@pytest.mark.parametrize("point", sorted(EXTRACTED_CROSSING_TAIL_PCT))
def test_predicted_tail_at_the_crossings(point):
    got = record()["crossings"][point][2]
    assert got == pytest.approx(27.4 * (1 + EXTRACTED_CROSSING_TAIL_PCT[point] / 100), rel=TOL)


def test_the_worst_points_are_the_ones_measured():
    rob = record()["robust"]
    assert rob["ugb_worst_at"] == "sf 125 C, res high, 1.62 V"
    assert "sf_125_rhigh_1v62" in EXTRACTED_CROSSING_MHZ
