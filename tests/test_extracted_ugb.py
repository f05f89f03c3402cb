# --------------------------------------------------------------------------------------------------------------
# test_extracted_ugb.py  the record's UGB, tail and noise against the extracted block
# --------------------------------------------------------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "designs/ota5t/design.toml"
TOL = 0.03

# extracted ac.ugb_mhz of `signoff run signoff/ota5t.toml -j 5` and `signoff run signoff/ota5t_crossings.toml
# -j 3` at dd41488, the design this record holds
EXTRACTED_MHZ = {"tt_27": 72.3237, "sf_125": 51.5399}
EXTRACTED_CROSSING_MHZ = {"sf_125_rhigh_1v62": 41.2572, "sf_125_rhigh_1v8": 45.0223, "ff_125_rhigh_1v8": 47.0014,
                          "tt_27_1v62": 66.9849}


def record():
    return tomllib.loads(RECORD.read_text())


def test_record_is_the_measured_design():
    rec = record()
    pair = next(d for d in rec["device"] if d["role"] == "pair_a")
    load = next(d for d in rec["device"] if d["role"] == "load_diode")
    assert (pair["l_um"], pair["nf"], load["l_um"], load["nf"]) == (0.25, 100, 1.0, 4), \
        "the design changed: run both sign-offs again and write their UGB here"


@pytest.mark.parametrize("point", sorted(EXTRACTED_MHZ))
def test_predicted_ugb_within_three_percent(point):
    got = record()["points"][point][1]
    assert got == pytest.approx(EXTRACTED_MHZ[point], rel=TOL)


@pytest.mark.parametrize("point", sorted(EXTRACTED_CROSSING_MHZ))
def test_predicted_ugb_at_the_crossings(point):
    got = record()["crossings"][point][1]
    assert got == pytest.approx(EXTRACTED_CROSSING_MHZ[point], rel=TOL)


# extracted bias.tail_error_pct of the same crossings run, against tail_nominal_ua = 33.7
EXTRACTED_CROSSING_TAIL_PCT = {"sf_125_rhigh_1v62": -32.4699, "fs_m40_rlow_1v8": 23.6809, "tt_27_1v62": -6.96623}


@pytest.mark.parametrize("point", sorted(EXTRACTED_CROSSING_TAIL_PCT))
def test_predicted_tail_at_the_crossings(point):
    got = record()["crossings"][point][2]
    assert got == pytest.approx(33.7 * (1 + EXTRACTED_CROSSING_TAIL_PCT[point] / 100), rel=TOL)


# extracted noise.vin_10mhz_nv of the same runs: the noise row's three temperatures at tt and the crossing
# that sets the pair
EXTRACTED_NOISE_NV = {("points", "tt_m40"): 9.7137, ("points", "tt_27"): 12.6684, ("points", "tt_125"): 17.7838,
                      ("crossings", "tt_125_rhigh_1v8"): 19.3174}


@pytest.mark.parametrize("table, point", sorted(EXTRACTED_NOISE_NV))
def test_predicted_noise_within_three_percent(table, point):
    got = record()[table][point][3]
    assert got == pytest.approx(EXTRACTED_NOISE_NV[(table, point)], rel=TOL)


def test_the_worst_points_are_the_ones_measured():
    rob = record()["robust"]
    assert rob["ugb_worst_at"] == "sf 125 C, res high, 1.62 V"
    assert "sf_125_rhigh_1v62" in EXTRACTED_CROSSING_MHZ
    assert rob["noise_worst_at"] == "tt 125 C, res high, 1.8 V"
    assert ("crossings", "tt_125_rhigh_1v8") in EXTRACTED_NOISE_NV
