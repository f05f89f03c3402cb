"""stage.judged_points: which (process, temperature) points each row of a limits file judges, the points at which
the robust sizing predicts that row's figure. On the project's signoff/ota5t.limits.toml and on small limits
files written here. Plain file reading, but for the last cases, which run `tensyn size --corners all` on an
unreadable limits file (it loads the tt 27 C tables before it reads the limits file); no ngspice."""
import contextlib
import io
from pathlib import Path

import pytest

from tensyn import size, stage, spec

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "ota5t.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

CORNERS = "".join(f'[[corner]]\nname = "{p}"\nprocess = "{p}"\nvdd = 1.8\ntemp = 27\n\n' for p in PROCESSES)
ROWS = {
    "power": 'name = "power"\nfigure = "power.total_uw"\nmax = 100\ncorners = ["tt"]\n',
    "ad": 'name = "ad"\nfigure = "ac.ad"\nmin = 30\n',
    "ugb": 'name = "ugb"\nfigure = "ac.ugb_mhz"\nmin = 30\n',
    "noise": 'name = "noise"\nfigure = "noise.vin_10mhz_nv"\nmax = 20\ncorners = ["tt"]\n',
}


def limits(tmp_path, rows=ROWS, **over):
    """A limits file of the five corners at 27 C and the given rows (each row's text replaced from over)."""
    text = CORNERS + "".join(f"[[spec]]\n{over.get(k, v)}\n" for k, v in rows.items())
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


# ---------------------------------------------------------------- the project's limits file

def test_project_rows():
    rows = stage.judged_points(LIMITS)
    all15 = [(p, t) for p in PROCESSES for t in (-40, 27, 125)]
    for key in ("ad", "ugb", "tail"):
        assert sorted(rows[key][1]) == sorted(all15), key
        assert len(rows[key][1]) == 15, key
    assert rows["noise"][1] == [("tt", -40), ("tt", 27), ("tt", 125)]
    assert rows["power"][1] == [("tt", 27)]
    assert "area" in rows
    assert rows["ad"][0] == {"min": 30}
    assert rows["ugb"][0] == {"min": 30}
    assert rows["noise"][0] == {"max": 20}
    assert rows["power"][0] == {"max": 100}
    assert rows["tail"][0] == {"min": -25, "max": 25}
    assert rows["area"][0] == {"max": 3000}


# ---------------------------------------------------------------- small files

def test_one_corner_one_temperature(tmp_path):
    path = limits(tmp_path, ad='name = "ad"\nfigure = "ac.ad"\nmin = 30\ncorners = ["ss"]\nat = {temp = [125]}\n')
    assert stage.judged_points(path)["ad"][1] == [("ss", 125)]


@pytest.mark.parametrize("names", [["tt", "ss"], ["ss", "tt"]])
def test_two_corners_either_order(tmp_path, names):
    listed = ", ".join(f'"{n}"' for n in names)
    path = limits(tmp_path, ugb=f'name = "ugb"\nfigure = "ac.ugb_mhz"\nmin = 30\ncorners = [{listed}]\n')
    pts = stage.judged_points(path)["ugb"][1]
    assert len(pts) == 2
    assert set(pts) == {("tt", 27), ("ss", 27)}


def test_no_noise_row_is_refused(tmp_path):
    path = limits(tmp_path, rows={k: v for k, v in ROWS.items() if k != "noise"})
    with pytest.raises(stage.Refused) as err:
        stage.judged_points(path)
    assert err.value.binding == "limits"
    assert "noise" in err.value.text


def test_garbled_limits_raise(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(CORNERS + '[[spec]]\nname = "ad"\nfigure = "ac.ad\nmin = = 30\n')
    with pytest.raises(spec.SpecError, match="the limits file cannot be read"):
        stage.judged_points(path)


# ---------------------------------------------------------------- the same files through `tensyn size --corners all`

SPEC_TEXT = "power_uw = 100\nad = 30\nugb_mhz = 30\nnoise_nv = 20\ncl_pf = 0.5\n"
TABLES = LIMITS.parent.parent / "build" / "tables"


@pytest.mark.parametrize("text", [
    CORNERS + '[[spec]]\nname = "ad"\nfigure = "ac.ad\nmin = = 30\n',                    # garbled TOML
    CORNERS + "".join(f"[[spec]]\n{v}\n" for v in ROWS.values())
    + '[[spec]]\nname = "tail_current"\nfigure = "bias.tail_error_pct"\nmin = -25\ncorners = ["xx"]\n',   # no corner xx
], ids=["garbled", "unknown_corner"])
def test_size_on_unreadable_limits_is_one_line(tmp_path, text):
    spec_path = tmp_path / "spec.toml"
    spec_path.write_text(SPEC_TEXT)
    bad = tmp_path / "limits.toml"
    bad.write_text(text)
    out = tmp_path / "out" / "design.toml"
    err = io.StringIO()
    rc, exc = None, None
    try:
        with contextlib.redirect_stderr(err):
            rc = size.main_size([str(spec_path), "--corners", "all", "--limits", str(bad), "--out", str(out),
                                 "--root", str(TABLES)])
    except Exception as e:           # anything that escapes instead of the one-line refusal
        exc = e
    assert exc is None, f"{type(exc).__name__}: {exc}"
    assert rc == 2
    lines = err.getvalue().strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("tensyn size:") and str(bad) in lines[0]
    assert not out.exists()
