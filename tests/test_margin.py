# --------------------------------------------------------------------------------------------------------------
# test_margin.py  margins, refusals and their least power
# --------------------------------------------------------------------------------------------------------------
import csv
from pathlib import Path

import pytest

from tensyn import size, spec, stage, sweep, tables

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/tests/margin"
REVIEW = ROOT / "tests/cases/review_specs.csv"


@pytest.fixture(scope="module")
def sets():
    sweep.ensure_set("tt", 27, tables.ROOT, runs=RUNS / "sweep")
    return {}


def stage_spec(**kw):
    base = {"power_uw": 100.0, "ad": 30.0, "ugb_mhz": 1.0, "noise_nv": 20.0, "cl_pf": 0.5}
    base.update(kw)
    return spec.check(base)


@pytest.fixture(scope="module")
def best_ad(sets):
    """The greatest Ad that the tables reach at 100 uW, from the refusal of Ad 1000."""
    with pytest.raises(stage.Refused) as err:
        stage.size(stage_spec(ad=1000.0), sets=sets)
    assert err.value.best["figure"] == "ad"
    return err.value.best["value"]


# ---------------------------------------------------------------- the margin at its edges

def test_half_percent_inside_sized_at_half_percent(sets, best_ad, tmp_path, capsys):
    """Ad 0.5% under the best the tables reach, with a 3% margin: sized at the largest share of the margin that
    fits (0.469% after five halvings), and the command line says so."""
    s = stage_spec(ad=best_ad / 1.005)
    res = stage.size(s, sets=sets, margin=0.03)
    assert 0.004 < res["margins"]["ad"] <= 0.005
    assert res["margins_aimed"]["ad"] == 0.03
    assert 0 <= res["held"]["ad"] <= 0.0051
    path = tmp_path / "spec.toml"
    path.write_text(f"power_uw = 100.0\nad = {best_ad / 1.005!r}\nugb_mhz = 1.0\nnoise_nv = 20.0\ncl_pf = 0.5\n")
    assert size.main_size([str(path), "--margin", "0.03", "--out", str(tmp_path / "d.toml")]) == 0
    out = capsys.readouterr().out
    assert "margins aimed ad 3%" in out and "the tables reach ad 0.469%" in out
    assert "[margins]" in (tmp_path / "d.toml").read_text()


def test_just_outside_the_specification_refused(sets, best_ad):
    """Ad 0.1% past the best the tables reach is refused, whatever the margin."""
    with pytest.raises(stage.Refused) as err:
        stage.size(stage_spec(ad=best_ad * 1.001), sets=sets, margin=0.03)
    assert err.value.binding in ("gain", "bound")


def test_margin_zero_and_given_margins(sets):
    """--margin 0 aims at the figures themselves; a margin that the specification's [margins] gives stands."""
    s = stage_spec(ad=20.0)
    assert stage.size(s, sets=sets, margin=0.0)["margins"] == {"ad": 0.0, "ugb": 0.0, "noise": 0.0}
    given = spec.check({"power_uw": 100.0, "ad": 20.0, "ugb_mhz": 1.0, "noise_nv": 20.0, "cl_pf": 0.5,
                        "margins": {"ad": 0.1}})
    assert stage.margins_aimed(given, 0.03) == {"ad": 0.1, "ugb": 0.03, "noise": 0.03}


@pytest.mark.parametrize("text", ["abc", "-0.01", "1", "nan", "3%"])
def test_garbled_margin_fails(text, tmp_path, capsys):
    with pytest.raises(SystemExit) as err:
        size.main_size([str(tmp_path / "spec.toml"), "--margin", text])
    assert err.value.code == 2
    assert "--margin" in capsys.readouterr().err


# ---------------------------------------------------------------- refusals and the least power

def test_least_power_meets_and_a_step_under_does_not(sets):
    """The least power that meets the specification's own figures: sized there, refused one step (4%) under."""
    s = stage_spec(power_uw=86.69, ad=54.54, ugb_mhz=67.32, noise_nv=8.17)
    with pytest.raises(stage.Refused):
        stage.size(s, sets=sets, margin=0.0)
    power, res = stage.least_power_met(s, sets=sets)
    assert s["power_uw"] < power < stage.POWER_SPAN * s["power_uw"]
    again = stage.size({**s, "power_uw": power}, sets=sets, margin=0.0)["design"]
    assert [again[k] for k in ("l_i", "l_l", "nf_i", "nf_l")] == [res["design"][k] for k in ("l_i", "l_l", "nf_i",
                                                                                          "nf_l")]
    with pytest.raises(stage.Refused):
        stage.size({**s, "power_uw": power / 1.04}, sets=sets, margin=0.0)


def test_least_power_none_past_the_span(sets):
    """2 nV/rtHz at 50 uW is under the flicker floor at ten times the power too."""
    power, res = stage.least_power_met(stage_spec(power_uw=50.0, ad=10.0, noise_nv=2.0), sets=sets)
    assert power is None and res is None


MISSES = {"121.37": pytest.mark.xfail(strict=True, raises=AssertionError,
                                      reason="listed miss tensyn:review_case_121uw: refused at 8.26 nV/rtHz "
                                             "against 8.17; in the grid's fixture, with its tail mirror, the "
                                             "review's design reads 8.35 nV/rtHz in ngspice")}


def review_rows():
    with open(REVIEW) as fh:
        rows = [r for r in csv.DictReader(ln for ln in fh if not ln.startswith("#"))]
    return [pytest.param(r, id=f"{r['power_uw']}uW", marks=MISSES.get(r["power_uw"], ())) for r in rows]


@pytest.mark.parametrize("row", review_rows())
def test_review_specifications(row, sets):
    """Each specification of tests/cases/review_specs.csv gets its expected verdict."""
    s = spec.check({k: float(v) for k, v in row.items() if k != "expect"})
    try:
        res = stage.size(s, sets=sets)
        got = "sized"
        print(f"sized at margin {max(res['margins'].values()):.4g}: {res['nominal']['irn_v'] * 1e9:.4g} nV/rtHz")
    except stage.Refused as err:
        got = "refused"
        print(f"refused: {err}")
    assert got == row["expect"]
