# ------------------------------------------------------------------------------------------------------------
# test_compare.py  predicted against simulated, without ngspice
# ------------------------------------------------------------------------------------------------------------
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from tensyn import compare, design, ngspice

ROOT = Path(__file__).resolve().parent.parent
RECORD = tomllib.loads((ROOT / "designs/ota5t/design.toml").read_text())


# error sense

def test_pct_by_hand():
    """UGB of ota5t at tt 27 C: 49.6 MHz predicted, 45.3 simulated reads +9.49%."""
    assert compare.pct(49.6, 45.3) == pytest.approx(9.492, abs=0.001)


def test_pct_swapped():
    assert compare.pct(45.3, 49.6) == pytest.approx(-8.669, abs=0.001)


@pytest.mark.parametrize("sim", [0.0, -1.0, None, float("nan"), float("inf"), True])
def test_pct_without_a_simulated_figure_fails(sim):
    with pytest.raises(compare.CompareError, match="not a positive number"):
        compare.pct(49.6, sim)


# the worst error

@pytest.mark.parametrize("errs, worst", [([3.0, -5.0], -5.0), ([-5.0, 3.0], -5.0), ([5.0, -3.0], 5.0),
                                         ([-3.0, 5.0], 5.0), ([0.1], 0.1)])
def test_worst_in_both_orders(errs, worst):
    assert compare.worst_pct(errs) == worst


def test_worst_of_nothing_fails():
    with pytest.raises(compare.CompareError, match="no error"):
        compare.worst_pct([])


# signoff sim's nominal line

SIM_OUT = "signoff sim: ac at tt (extracted)\nac ff: ad=101.2, ugb_mhz=49.1\nac tt: ad=104.7, ugb_mhz=45.3, " \
          "vinn_rel_db=-289.3\ndone\n"


def test_signoff_line_read():
    assert compare.parse_signoff_line(SIM_OUT, "ac") == {"ad": 104.7, "ugb_mhz": 45.3, "vinn_rel_db": -289.3}
    assert compare.parse_signoff_line(SIM_OUT, "ac", "ff") == {"ad": 101.2, "ugb_mhz": 49.1}


@pytest.mark.parametrize("text, message", [
    ("ac tt: ad=10x4.7, ugb_mhz=45.3\n", "cannot read 'ad=10x4.7'"),
    ("ac tt: ad 104.7, ugb_mhz=45.3\n", "cannot read 'ad 104.7'"),
    ("ac tt: =104.7\n", "cannot read '=104.7'"),
    ("ac tt: ad=\n", "cannot read 'ad='"),
    ("ac tt: ad=nan, ugb_mhz=45.3\n", "cannot read 'ad=nan'"),
    ("noise tt: vin_10mhz_nv=17.8\n", "no line 'ac tt: ...'"),
    ("", "no line 'ac tt: ...'"),
])
def test_signoff_line_garbled_fails(text, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.parse_signoff_line(text, "ac")


def test_signoff_sim_exit_fails(monkeypatch):
    class Done:
        returncode, stdout, stderr = 2, SIM_OUT, "no such bench"
    monkeypatch.setattr(compare.subprocess, "run", lambda *a, **k: Done())
    with pytest.raises(compare.CompareError, match="exited 2"):
        compare.signoff_sim("signoff/ota5t.toml", "ac")


# the drawn prBoundary

def _gds(path, boundary=(0, 0, 64770, 38185), top_cells=1):
    ly = db.Layout()
    ly.dbu = 0.001
    for k in range(top_cells):
        cell = ly.create_cell(f"t{k}")
        cell.shapes(ly.layer(68, 20)).insert(db.Box(1000, 1000, 2000, 2000))
        if boundary:
            cell.shapes(ly.layer(235, 4)).insert(db.Box(*boundary))
    ly.write(str(path))
    return path


def test_prboundary_area(tmp_path):
    assert compare.drawn_area_um2(_gds(tmp_path / "a.gds")) == pytest.approx(64.770 * 38.185, rel=1e-12)


def test_prboundary_is_width_times_height(tmp_path):
    """A tall and a wide box of one area: equal; a box 5 um taller: larger by 5 um times its width."""
    tall = compare.drawn_area_um2(_gds(tmp_path / "tall.gds", (0, 0, 20000, 50000)))
    wide = compare.drawn_area_um2(_gds(tmp_path / "wide.gds", (0, 0, 50000, 20000)))
    assert tall == pytest.approx(1000.0) and wide == pytest.approx(1000.0)
    taller = compare.drawn_area_um2(_gds(tmp_path / "taller.gds", (0, 0, 20000, 55000)))
    assert taller - tall == pytest.approx(100.0)


def test_prboundary_missing_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no prBoundary"):
        compare.drawn_area_um2(_gds(tmp_path / "none.gds", boundary=None))


def test_layout_missing_or_garbled_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no such layout"):
        compare.drawn_area_um2(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n" * 10)
    with pytest.raises(compare.CompareError, match="not a readable GDS"):
        compare.drawn_area_um2(garbled)
    with pytest.raises(compare.CompareError, match="one top cell"):
        compare.drawn_area_um2(_gds(tmp_path / "two.gds", top_cells=2))


# the record's [points]

def test_points_read_by_column():
    """tt 27 C of the committed record: Ad, UGB, tail and noise in the order the sizing writes them."""
    pts = {(c, t): v for c, t, v in compare.read_points(RECORD)}
    assert len(pts) == 15
    row = RECORD["points"]["tt_27"]
    assert pts[("tt", 27)] == {"ad": row[0], "ugb_mhz": row[1], "tail_ua": row[2], "noise_nv": row[3]}
    assert pts[("ss", -40)] == dict(zip(("ad", "ugb_mhz", "tail_ua"), RECORD["points"]["ss_m40"]))
    tt27 = pts[("tt", 27)]
    assert tt27["ugb_mhz"] > tt27["ad"] > tt27["tail_ua"] > tt27["noise_nv"]


def _points(**change):
    pts = dict(RECORD["points"], **change)
    return {"points": {k: v for k, v in pts.items() if v is not None}}


@pytest.mark.parametrize("change, message", [
    ({"columns": "ugb_mhz, ad, tail_ua[, noise_nv where judged]"}, "columns"),
    ({"columns": None}, "columns"),
    ({"tt_27": [104.7, 49.6]}, "3 or 4 positive figures"),
    ({"tt_27": [104.7, 49.6, 15.9, 17.5, 1.0]}, "3 or 4 positive figures"),
    ({"tt_27": [104.7, "49.6", 15.9]}, "3 or 4 positive figures"),
    ({"tt_27": [104.7, 0.0, 15.9]}, "3 or 4 positive figures"),
    ({"tt_27": [104.7, True, 15.9]}, "3 or 4 positive figures"),
    ({"tt_27": [104.7, float("nan"), 15.9]}, "3 or 4 positive figures"),
    ({"xx_27": [104.7, 49.6, 15.9]}, "not CORNER_TEMP"),
    ({"tt_-40": [104.7, 49.6, 15.9]}, "not CORNER_TEMP"),
])
def test_points_garbled_fail(change, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.read_points(_points(**change))


def test_points_empty_fail():
    with pytest.raises(compare.CompareError, match="no \\[points\\] table"):
        compare.read_points({})
    with pytest.raises(compare.CompareError, match="holds no point"):
        compare.read_points({"points": {"columns": design.POINT_COLUMNS}})


def test_points_figure_printed_twice_fails(monkeypatch):
    """A bench log with Ad printed twice: the comparison stops, it does not take either value."""
    monkeypatch.setattr(ngspice, "_run_in", lambda *a, **k: "ad = 104.7\nugb_mhz = 45.3\nad = 99.0\n")
    with pytest.raises(ngspice.NgspiceError, match="figure ad was printed 2 times"):
        compare.points(ROOT / "designs/ota5t/design.toml")
