"""The design record reader: the real record loads; broken records fail with the device named."""
from pathlib import Path

import pytest

from tensyn import design

ROOT = Path(__file__).resolve().parent.parent
# a fixed copy of a record that `tensyn size` wrote, so the broken cases below hold whatever the sizing writes next
REAL = (ROOT / "tests/cases/ota5t_design.toml").read_text()


def write(tmp_path, text):
    p = tmp_path / "design.toml"
    p.write_text(text)
    return p


def test_real_record_loads():
    rec = design.load(ROOT / "designs/ota5t/design.toml")
    names = [e["name"] for e in design.elements(rec)]
    assert names[:5] == ["M1", "M2", "M3", "M4", "M5"]
    r2 = design.by_role(rec, "vgsr_res")
    segs = [e for e in design.elements(rec) if e["device"] == r2["name"]]
    assert len(segs) == r2["segments"]
    assert segs[0]["pins"]["p"] == "yv" and segs[-1]["pins"]["n"] == "vss"


def test_lvt_pfet_under_its_shortest_bin_fails(tmp_path):
    text = (ROOT / "designs/ota5t/design.toml").read_text()
    i = text.index('model = "sky130_fd_pr__pfet_01v8_lvt"')
    j = text.index("l_um = ", i)
    k = text.index("\n", j)
    bad = text[:j] + "l_um = 0.25" + text[k:]
    with pytest.raises(design.DesignError, match="binned from L 0.35"):
        design.load(write(tmp_path, bad))
    design.load(write(tmp_path, text[:j] + "l_um = 0.35" + text[k:]))


@pytest.mark.parametrize("old,new,says", [
    ('nf = 52', 'nf = "many"', "whole number"),
    ('l_um = 0.5', 'l_um = 0.55', "not on the L grid"),
    ('model = "sky130_fd_pr__pfet_01v8"', 'model = "nokit_pfet"', "not one of the kit devices"),
    ('pins = {d = "vout", g = "vinn", s = "tail", b = "vss"}', 'pins = {d = "vout", g = "vinn", s = "tail"}', "needs pins"),
    ('segments = 8', 'segments = 0', "segments >= 1"),
    ('l_um = 8.73', 'l_um = 0.5', "drawable"),
])
def test_broken_record_fails(tmp_path, old, new, says):
    assert old in REAL
    with pytest.raises(design.DesignError, match=says):
        design.load(write(tmp_path, REAL.replace(old, new, 1)))


def test_missing_and_garbled_fail(tmp_path):
    with pytest.raises(design.DesignError, match="no such"):
        design.load(tmp_path / "none.toml")
    with pytest.raises(design.DesignError, match="not TOML"):
        design.load(write(tmp_path, "[cell\nname = "))


def test_shortest_drawable_resistor_loads(tmp_path):
    design.load(write(tmp_path, REAL.replace("l_um = 8.5", "l_um = 0.51", 1)))
