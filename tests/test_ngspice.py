"""The ngspice runner: figures parsed from 'name = number' lines; failures raise, never read as zero."""
from pathlib import Path

import pytest

from tensyn import bench, ngspice

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/tests/ngspice"

DIVIDER = """divider: 1.8 V over 1k and 2k
V1 a 0 1.8
R1 a b 1k
R2 b 0 2k
.control
op
let vb_v = v(b)
let ia_ua = -i(V1)*1e6
echo "vb_v = $&vb_v"
echo "ia_ua = $&ia_ua"
.endc
.end
"""


def test_figures_by_hand():
    """1.8 V * 2k / 3k = 1.2 V at b; 1.8 V / 3k = 600 uA from V1."""
    got = ngspice.run(DIVIDER, RUNS / "divider", ["vb_v", "ia_ua"])
    assert got["vb_v"] == pytest.approx(1.2, rel=1e-6)
    assert got["ia_ua"] == pytest.approx(600.0, rel=1e-6)


def test_missing_figure_fails():
    with pytest.raises(ngspice.NgspiceError, match="not printed"):
        ngspice.run(DIVIDER, RUNS / "missing", ["vb_v", "gain_db"])


def test_garbled_deck_fails():
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run("garbled\nR1 a\n.control\nop\necho \"x = 1\"\n.endc\n.end\n", RUNS / "garbled", ["x"])


def test_failed_measure_fails():
    """Only vb_v is asked for and it is printed, so the run must fail on the failed measure itself."""
    deck = DIVIDER.replace("op\n", "op\ntran 1n 10n\nmeas tran t_cross when v(b)=5\n")
    with pytest.raises(ngspice.NgspiceError, match=r"reported an error.*(out of interval|failed)"):
        ngspice.run(deck, RUNS / "failed_meas", ["vb_v"])


def test_bad_line_among_good_ones_fails():
    """ngspice drops `R2 b` with a warning and would give vb_v = 0.9 V from R1 and R3 alone."""
    deck = DIVIDER.replace("R2 b 0 2k\n", "R2 b\nR3 b 0 1k\n")
    with pytest.raises(ngspice.NgspiceError, match=r"dropped.*'r2 b' is not a valid resistor instance line, ignored"):
        ngspice.run(deck, RUNS / "bad_line", ["vb_v"])


def test_dropped_model_parameter_fails():
    """A model card parameter that ngspice does not know is dropped with a warning on a line of its own."""
    deck = DIVIDER.replace("R2 b 0 2k\n", "R2 b 0 rm\n.model rm r rsh=2k nokitparam=1\n")
    with pytest.raises(ngspice.NgspiceError, match=r"dropped.*unrecognized parameter \(nokitparam\) - ignored"):
        ngspice.run(deck, RUNS / "bad_model", ["vb_v"])


def test_missing_model_fails():
    deck = DIVIDER.replace("R2 b 0 2k\n", "R2 b 0 2k\nM1 b a 0 0 nokit_nmos w=1u l=1u\n")
    with pytest.raises(ngspice.NgspiceError, match=r"can't find model 'nokit_nmos'"):
        ngspice.run(deck, RUNS / "no_model", ["vb_v"])


def test_run_leaves_nothing_outside_its_folder(tmp_path, monkeypatch):
    """spicelib writes its console log beside the deck it is given: the run folder, never the working folder."""
    cwd = tmp_path / "cwd"
    cwd.mkdir()
    monkeypatch.chdir(cwd)
    folder = tmp_path / "run"
    ngspice.run(DIVIDER, folder, ["vb_v"], name="div")
    assert sorted(p.name for p in cwd.iterdir()) == []
    assert (folder / "div.exe.log").is_file() and (folder / "div.log").is_file()


def test_missing_console_log_fails(tmp_path, monkeypatch):
    """A run that leaves no console log is an error, never a clean run."""
    monkeypatch.setattr(ngspice.NGspiceSimulator, "run", classmethod(lambda cls, *a, **k: 0))
    with pytest.raises(ngspice.NgspiceError, match="no log"):
        ngspice.run(DIVIDER, tmp_path / "nolog", ["vb_v"])


def test_unknown_corner_fails():
    with pytest.raises(ngspice.NgspiceError, match="nokit"):
        ngspice.header("nokit", 27)


def test_parse_keeps_repeats_in_order():
    text = "spare_error_pct = 1.5\nnoise\nspare_error_pct = -2e-1\n  ad = 30\n"
    assert ngspice.parse_figures(text) == {"spare_error_pct": [1.5, -0.2], "ad": [30.0]}


def test_empty_bench_fails(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("")
    with pytest.raises(ngspice.NgspiceError, match="empty"):
        bench.instance(deck, ROOT / "designs/ota5t/ota5t.spice")


# ---------------------------------------------------------------- a figure printed twice

TWICE = DIVIDER.replace('echo "ia_ua = $&ia_ua"\n', 'echo "ia_ua = $&ia_ua"\necho "vb_v = 0.9"\n')


def test_figure_printed_twice_fails():
    """vb_v printed twice (1.2, then 0.9): a caller that reads one value gets an error, never the first or
    the last."""
    with pytest.raises(ngspice.NgspiceError, match="figure vb_v was printed 2 times"):
        ngspice.run(TWICE, RUNS / "twice", ["vb_v", "ia_ua"])


def test_figure_printed_twice_as_a_list():
    got = ngspice.run(TWICE, RUNS / "twice_list", ["ia_ua"], lists=["vb_v"])
    assert got["vb_v"] == pytest.approx([1.2, 0.9], rel=1e-6)
    assert got["ia_ua"] == pytest.approx(600.0, rel=1e-6)


def test_figure_printed_twice_fails_with_raw_files():
    deck = TWICE.replace(".endc", "write div.raw v(b)\n.endc")
    with pytest.raises(ngspice.NgspiceError, match="figure vb_v was printed 2 times"):
        ngspice.run_raw(deck, RUNS / "twice_raw", ["vb_v"], ["div.raw"])
    assert not list((RUNS / "twice_raw").glob("*.raw"))


def test_list_figure_not_printed_fails():
    with pytest.raises(ngspice.NgspiceError, match="figure gain_db was not printed"):
        ngspice.run(DIVIDER, RUNS / "list_missing", ["vb_v"], lists=["gain_db"])
