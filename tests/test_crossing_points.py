# --------------------------------------------------------------------------------------------------------------
# test_crossing_points.py  the crossings as the robust sizing reads them
# --------------------------------------------------------------------------------------------------------------
from pathlib import Path

import pytest

from tensyn import bias, design, size, spec, stage, tables

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/ota5t_crossings.limits.toml"

CORNERS = '''
[[corner]]
name = "sf_hot_high_low_supply"
process = "sf"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "tt_low_supply"
process = "tt"
vdd = 1.62
temp = 27
'''
ROWS = '''
[[spec]]
name = "ad"
figure = "ac.ad"
min = 30

[[spec]]
name = "ugb"
figure = "ac.ugb_mhz"
min = 30
'''


def write(tmp_path, text):
    path = tmp_path / "crossings.limits.toml"
    path.write_text(text)
    return path


# ---------------------------------------------------------------- reading the file

def test_points_carry_resistor_and_supply(tmp_path):
    got = stage.crossing_points(write(tmp_path, CORNERS + ROWS))
    assert got["ugb"] == ({"min": 30}, [("sf", 125, "high", 1.62), ("tt", 27, "typ", 1.62)])
    assert got["ad"][1] == got["ugb"][1]


def test_a_row_with_its_own_corners(tmp_path):
    text = CORNERS + ROWS.replace('min = 30\n', 'min = 30\ncorners = ["tt_low_supply"]\n', 1)
    got = stage.crossing_points(write(tmp_path, text))
    assert got["ad"][1] == [("tt", 27, "typ", 1.62)]
    assert len(got["ugb"][1]) == 2


def test_a_noise_row_at_its_own_corners(tmp_path):
    noise = '[[spec]]\nname = "noise"\nfigure = "noise.vin_10mhz_nv"\nmax = 20\ncorners = ["tt_low_supply"]\n'
    got = stage.crossing_points(write(tmp_path, CORNERS + ROWS + noise))
    assert got["noise"] == ({"max": 20}, [("tt", 27, "typ", 1.62)])
    assert "noise" not in stage.crossing_points(write(tmp_path, CORNERS + ROWS))


@pytest.mark.parametrize("one, other", [({"min": 30}, {"min": 33}), ({"min": 33}, {"min": 30})])
def test_the_greater_min_holds_in_either_order(one, other):
    assert stage.stricter(one, other) == {"min": 33}


@pytest.mark.parametrize("one, other", [({"max": 20}, {"max": 18}), ({"max": 18}, {"max": 20})])
def test_the_lesser_max_holds_in_either_order(one, other):
    assert stage.stricter(one, other) == {"max": 18}


def test_a_bound_on_one_side_only_is_kept():
    assert stage.stricter({"min": -25, "max": 25}, {"max": 20}) == {"min": -25, "max": 20}
    assert stage.stricter({}, {}) == {}


def test_an_unknown_corner_fails(tmp_path):
    text = CORNERS + ROWS.replace('min = 30\n', 'min = 30\ncorners = ["nokit_corner"]\n', 1)
    with pytest.raises(spec.SpecError, match="nokit_corner"):
        stage.crossing_points(write(tmp_path, text))


def test_a_missing_row_fails(tmp_path):
    with pytest.raises(stage.Refused, match="no crossing row of ugb"):
        stage.crossing_points(write(tmp_path, CORNERS + ROWS.split("[[spec]]")[0] + "[[spec]]" +
                                    ROWS.split("[[spec]]")[1]))


def test_a_corner_without_supply_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="lacks process, temp or vdd"):
        stage.crossing_points(write(tmp_path, CORNERS.replace("vdd = 1.62\ntemp = 27\n", "temp = 27\n") + ROWS))


def test_a_garbled_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="cannot be read"):
        stage.crossing_points(write(tmp_path, CORNERS + "[[spec]\n"))
    with pytest.raises(spec.SpecError, match="cannot be read"):
        stage.crossing_points(tmp_path / "none.toml")


def test_the_project_file_reads():
    got = stage.crossing_points(LIMITS)
    assert len(got["ugb"][1]) == 20 and ("sf", 125, "high", 1.62) in got["ugb"][1]
    assert got["noise"] == ({"max": 20}, [("tt", 125, "high", 1.8), ("tt", 125, "low", 1.8), ("tt", 27, "typ", 1.62),
                                          ("tt", 27, "typ", 1.98)])


def test_points_in_words_and_as_keys():
    assert stage.where(("sf", 125)) == "sf 125 C"
    assert stage.where(("sf", 125, "high", 1.62)) == "sf 125 C, res high, 1.62 V"
    assert stage.where(("tt", 27, "typ", 1.98)) == "tt 27 C, 1.98 V"
    assert stage.point_key(("ss", -40)) == "ss_m40"
    assert stage.point_key(("ss", -40, "low", 1.8)) == "ss_m40_rlow_1v8"
    assert stage.point_key(("sf", 125, "high", 1.62)) == "sf_125_rhigh_1v62"


def test_crossings_need_the_robust_sizing(tmp_path, capsys):
    rc = size.main_size([str(ROOT / "designs/ota5t/spec.toml"), "--crossings", str(LIMITS), "--out",
                         str(tmp_path / "design.toml")])
    assert rc == 2 and "--corners all" in capsys.readouterr().err
    assert not (tmp_path / "design.toml").exists()


# ---------------------------------------------------------------- the reference at a crossing

@pytest.fixture(scope="module")
def reference():
    rec = design.load(ROOT / "designs/ota5t/design.toml")
    keep = set(bias.ROLES) | set(bias.STARTUP) | {"tail"}
    return [d for d in rec["device"] if d["role"] in keep], tables.load("sf", 125)


@pytest.mark.parametrize("low, high", [("low", "typ"), ("typ", "high"), ("low", "high")])
def test_a_higher_sheet_gives_less_tail(reference, low, high):
    devices, ts = reference
    assert (bias.predict(devices, ts, 125, sheet=low)["i_tail"] > bias.predict(devices, ts, 125, sheet=high)["i_tail"])


def test_sheet_scales_both_resistors(reference):
    """The bodies carry nearly all of R1 and R2, so both move with the body's factor (1.15) to within 1%, not
    with the heads' (1.125)."""
    devices, ts = reference
    typ, hi = (bias.predict(devices, ts, 125, sheet=s) for s in ("typ", "high"))
    body, head = bias.sheet_factors("high")
    for key in ("r1_ohm", "r2_ohm"):
        assert hi[key] / typ[key] == pytest.approx(body, rel=0.01)
        assert hi[key] / typ[key] > head + 0.01


def test_a_lower_supply_moves_the_tail_little(reference):
    devices, ts = reference
    full, low = (bias.predict(devices, ts, 125, vdd_v=v)["i_tail"] for v in (1.8, 1.62))
    assert low < full and low / full > 0.97


def test_record_names_the_crossings_it_does_not_predict():
    import tomllib
    rec = tomllib.loads((ROOT / "designs/ota5t/design.toml").read_text())
    rob, cross = rec["robust"], rec["crossings"]
    assert rob["not_predicted"] == ["ss -40 C, 1.62 V", "tt 27 C, 1.98 V"]
    assert all(why for why in rob["not_predicted_why"]) and len(rob["not_predicted_why"]) == 2
    assert len(cross) - 1 + len(rob["not_predicted"]) == len(stage.crossing_points(LIMITS)["ugb"][1])
