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
    deck = DIVIDER.replace("op\n", "op\ntran 1n 10n\nmeas tran t_cross when v(b)=5\n")
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(deck, RUNS / "failed_meas", ["vb_v", "t_cross"])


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
