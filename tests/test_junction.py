"""Junction capacitance of a 10-finger device from the model card against ngspice's own op (DR15).

Both the drain (5 strips) and the source (6 strips) are compared, so a swapped drain and source, or the
thesis's isolated-finger geometry (about 50% high on a shared drain), cannot pass.
"""
import subprocess
import sys
from pathlib import Path

import pytest

from tensyn import junction, ngspice

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/tests/junction"


def op_caps(device, corner, temp_c, l_um, nf, vdb_v, vsb_v):
    g = junction.netlist_geometry(nf, 2.0)
    model = junction.MODELS[device]
    if device == "nfet_01v8":
        force = f"vd d 0 {vdb_v}\nvs s 0 {vsb_v}\nvg g 0 {vsb_v + 0.7}\nvb b 0 0"
    else:   # pfet: body at 1.8 V, reverse biases measured down from it
        force = f"vb b 0 1.8\nvd d 0 {1.8 - vdb_v}\nvs s 0 {1.8 - vsb_v}\nvg g 0 {1.8 - vsb_v - 0.9}"
    deck = "\n".join([
        f"junction capacitance of {nf} fingers of {device}",
        *ngspice.header(corner, temp_c),
        force,
        f"xm1 d g s b {model} L={l_um:g} W={2 * nf} nf={nf} ad={g['ad_um2']:g} as={g['as_um2']:g} "
        f"pd={g['pd_um']:g} ps={g['ps_um']:g}",
        ".control", "op",
        f"let cbd_ff = @m.xm1.m{model}[capbd]*1e15",
        f"let cbs_ff = @m.xm1.m{model}[capbs]*1e15",
        'echo "cbd_ff = $&cbd_ff"', 'echo "cbs_ff = $&cbs_ff"',
        ".endc", ".end", ""])
    return ngspice.run(deck, RUNS / f"{device}_{corner}_{temp_c}", ["cbd_ff", "cbs_ff"])


def test_geometry_by_hand():
    """nf = 10, 2 um fingers: 5 drain strips of 2 x 0.29 um^2, 6 source strips; perimeters 2 (2 + 0.29) each."""
    g = junction.netlist_geometry(10, 2.0)
    assert g["ad_um2"] == pytest.approx(5 * 0.58) and g["as_um2"] == pytest.approx(6 * 0.58)
    assert g["pd_um"] == pytest.approx(5 * 4.58) and g["ps_um"] == pytest.approx(6 * 4.58)
    odd = junction.netlist_geometry(3, 2.0)          # 2 drain strips, 2 source strips
    assert odd["ad_um2"] == pytest.approx(odd["as_um2"])


@pytest.mark.parametrize("device,temp_c", [("nfet_01v8", 27), ("pfet_01v8", 27), ("nfet_01v8", 125),
                                           ("pfet_01v8", 125)])
def test_ten_fingers_against_ngspice_op(device, temp_c):
    cdb, csb = junction.drain_source_cap_f(device, "tt", temp_c, 0.5, 10, 2.0, vdb_v=0.9, vsb_v=0.2)
    op = op_caps(device, "tt", temp_c, 0.5, 10, 0.9, 0.2)
    print(f"{device} tt {temp_c} C: drain_error_pct = {100 * (cdb * 1e15 / op['cbd_ff'] - 1):.4f} "
          f"source_error_pct = {100 * (csb * 1e15 / op['cbs_ff'] - 1):.4f}")
    assert cdb * 1e15 == pytest.approx(op["cbd_ff"], rel=0.05)
    assert csb * 1e15 == pytest.approx(op["cbs_ff"], rel=0.05)


def test_isolated_fingers_would_fail():
    """nf isolated fingers (the thesis's geometry, each with its own 0.29 um strip) read far above the op."""
    c = junction.card("nfet_01v8", "tt", 0.5)
    iso = junction.cap_f(c, 10 * 2 * 0.29e-12, 10 * 2 * (2 + 0.29) * 1e-6, 20e-6, 0.9, 27)
    cdb, _ = junction.drain_source_cap_f("nfet_01v8", "tt", 27, 0.5, 10, 2.0, 0.9, 0.2)
    assert iso > 1.4 * cdb


def test_unknown_device_fails():
    with pytest.raises(ngspice.NgspiceError, match="nokit"):
        junction.card("nokit_fet", "tt", 0.5)


# ---------------------------------------------------------------- two sizings at once, an empty cache

SIZE_IN_CACHE = ("import sys; from pathlib import Path; from tensyn import junction, size; "
                 "junction.CACHE = Path(sys.argv[1]); sys.exit(size.main_size(sys.argv[2:]))")


def test_two_sizings_together_on_an_empty_cache(tmp_path):
    """Two `tensyn size` processes started together, each reading junction cards into one empty cache: both
    size the stage, and both records are the same."""
    spec = tmp_path / "spec.toml"
    spec.write_text("power_uw = 100.0\nad = 30.0\nugb_mhz = 30.0\nnoise_nv = 20.0\ncl_pf = 0.5\n")
    cache = tmp_path / "junction"
    runs = [subprocess.Popen([sys.executable, "-c", SIZE_IN_CACHE, str(cache), str(spec), "--root",
                              str(ROOT / "build/tables"), "--out", str(tmp_path / f"design_{k}.toml")],
                             cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for k in range(2)]
    outs = [r.communicate(timeout=600)[0] for r in runs]
    for r, out in zip(runs, outs):
        assert r.returncode == 0, out
    assert (tmp_path / "design_0.toml").read_text() == (tmp_path / "design_1.toml").read_text()
    assert sorted(p.name for p in cache.iterdir() if "_run" in p.name) == []
    assert not list(cache.rglob("*.tmp"))
    assert (cache / "nfet_01v8_tt_l0.5" / "card.json").is_file()
