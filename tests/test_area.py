"""tensyn area (use case 2): the least gate-plus-resistor area at one power against a brute force over the same
set, its design re-solved against the targets, an unmeetable target, a record without a reference, the command's
refusals, and the peak memory of one power at the full grid (design review DR9: under 1 GB)."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tensyn import area, design, spec, stage, tables

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "designs/ota5t/spec.toml"
RECORD = ROOT / "designs/ota5t/design.toml"
LENGTHS = (0.25, 0.5, 1.0)


@pytest.fixture(scope="module")
def setup():
    s = spec.load(SPEC)
    rec = design.load(RECORD)
    env = stage.Env(tables.load("tt", 27), s)
    ref = area.reference_of(rec)
    env.reference = ref
    return s, rec, env, ref, spec.targets(s)


def brute(env, tg, ref, i_tail, fw):
    """Every (Li, Ll, load fingers, pair fingers) of LENGTHS, solved, the least area that meets the targets."""
    tail = stage.planned_tail(env, i_tail)
    ref_devs = [d for d in ref["devices"] if d["role"] != "tail"]
    fixed = (area.gate_area_um2(ref_devs, fw) + tail["nf_t"] * fw * stage.TAIL_L_UM + area.res_area_um2(ref_devs))
    best = np.inf
    for l_i in LENGTHS:
        nf_i = area.pair_fingers(env, l_i, i_tail / 2, area.GMID_PAIR)
        for l_l in LENGTHS:
            for nf_l in area.load_fingers(env, l_l, i_tail / 2, area.GMID_LOAD):
                r, m = stage.solve(env, l_i, nf_i, l_l, nf_l, i_tail, tail, noise=True)
                ok = (~m.bad & (r["ad"] >= tg["ad"]) & (r["ugb_hz"] >= tg["ugb_hz"]) & (r["irn_v"] <= tg["irn_v"])
                      & (r["sat_m1"] >= 0) & (r["sat_m2"] >= 0) & (r["sat_m4"] >= 0) & (r["sat_m5"] >= 0))
                a = 2 * nf_i * fw * l_i + 2 * nf_l * fw * l_l + fixed
                if ok.any():
                    best = min(best, float(a[ok].min()))
    return best


@pytest.mark.parametrize("power_uw", [60.0, 100.0])
def test_least_area_equals_a_brute_force(setup, power_uw):
    s, rec, env, ref, tg = setup
    i_tail = (power_uw * 1e-6 - area.bias_power_w(env, ref)) / env.vdd
    d = area.least_at(env, tg, ref, i_tail, 2.0, LENGTHS)
    assert d is not None
    assert d["gate_res_um2"] == pytest.approx(brute(env, tg, ref, i_tail, 2.0), rel=1e-12)
    # the design kept meets the targets when solved again, and its area is the record's gate plus resistor area
    r, m = stage.solve(env, d["l_i"], np.array([d["nf_i"]], float), d["l_l"], d["nf_l"], i_tail,
                       stage.planned_tail(env, i_tail), noise=True)
    assert not m.bad.any() and r["ad"][0] >= tg["ad"] and r["ugb_hz"][0] >= tg["ugb_hz"] and r["irn_v"][0] <= tg["irn_v"]
    rec_d = area.record_of(d, ref)
    assert area.gate_area_um2(rec_d["device"], 2.0) + area.res_area_um2(rec_d["device"]) == \
        pytest.approx(d["gate_res_um2"], rel=1e-12)


def test_unmeetable_noise_gives_none(setup):
    s, rec, env, ref, tg = setup
    hard = dict(tg, irn_v=1e-9)
    assert area.least_at(env, hard, ref, 20e-6, 2.0, LENGTHS) is None


def test_areas_by_hand():
    devs = [{"nf": 4, "l_um": 0.5}, {"nf": 2, "l_um": 2.0}, {"segments": 5, "w_um": 0.35, "l_um": 8.0}]
    assert area.gate_area_um2(devs, 2.0) == pytest.approx(4 * 2 * 0.5 + 2 * 2 * 2.0)
    assert area.res_area_um2(devs) == pytest.approx(5 * 0.35 * 8.0)


def test_record_without_reference_fails(setup):
    s, rec, env, ref, tg = setup
    stage_only = {"cell": rec["cell"], "device": [d for d in rec["device"] if d["role"].startswith(("pair", "load"))]}
    with pytest.raises(area.AreaError, match="no reference"):
        area.reference_of(stage_only)


def test_command_refuses_fewer_than_twelve_powers(capsys):
    assert area.main([str(SPEC), "--powers", "11"]) == 2
    assert "at least 12" in capsys.readouterr().err


def test_one_power_under_one_gigabyte():
    """One power over the whole L grid in a process of its own; its peak resident set. VmHWM is read, not
    ru_maxrss: Linux keeps ru_maxrss across the exec, so it held the forking pytest worker's size (2035 MB in
    one run), while VmHWM belongs to the process image that the exec started."""
    code = ("from tensyn import area, design, spec, stage, tables; "
            f"s = spec.load({str(SPEC)!r}); rec = design.load({str(RECORD)!r}); "
            "env = stage.Env(tables.load('tt', 27), s); ref = area.reference_of(rec); env.reference = ref; "
            "d = area.least_at(env, spec.targets(s), ref, (100e-6 - area.bias_power_w(env, ref)) / 1.8, 2.0); "
            "hwm = [ln.split()[1] for ln in open('/proc/self/status') if ln.startswith('VmHWM:')]; "
            "print('peak_rss_mb =', int(hwm[0]) / 1024, d is not None)")
    out = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    print(out.strip())
    mb = float(out.split("=")[1].split()[0])
    assert out.strip().endswith("True") and mb < 1024, out


def test_instances_are_written_from_the_curve(setup, tmp_path):
    """The least, middle and last points become design folders (record, specification at the power rounded
    up) and sign-off files whose rows all stand at tt; the committed configurations validate."""
    s, rec, env, ref, tg = setup
    rows = [{"l_i": 0.5, "nf_i": 60, "l_l": 1.5, "nf_l": 2, "nf_t": 7, "power_uw": 51.65},
            {"l_i": 0.25, "nf_i": 16, "l_l": 1.0, "nf_l": 2, "nf_t": 9, "power_uw": 60.44},
            {"l_i": 0.25, "nf_i": 12, "l_l": 0.25, "nf_l": 2, "nf_t": 13, "power_uw": 78.02},
            {"l_i": 0.25, "nf_i": 8, "l_l": 0.25, "nf_l": 2, "nf_t": 19, "power_uw": 100.0}]
    (tmp_path / "signoff").mkdir()
    names = area.instances(rows, s, ref, SPEC.read_text(), "tensyn area (test)", designs=tmp_path / "designs",
                           signoff_dir=tmp_path / "signoff")
    assert names == ["ota5t_area_52uw", "ota5t_area_79uw", "ota5t_area_100uw"]
    for name, power in zip(names, (52, 79, 100)):
        folder = tmp_path / "designs" / name
        got = design.load(folder / "design.toml")
        assert design.by_role(got, "tail")["nf"] in (7, 13, 19)
        assert spec.load(folder / "spec.toml")["power_uw"] == power
        limits = (tmp_path / "signoff" / f"{name}.limits.toml").read_text()
        assert limits.count("[[spec]]") == limits.count('corners = ["tt"]') + 1      # area: drawn, no corner
        assert all(f'name = "{c}"' in limits for c in ("tt", "ss", "ff"))
        assert f"max = {power}\n" in limits
    for cfg in sorted((ROOT / "signoff").glob("ota5t_area_*uw.toml")):
        if cfg.name.endswith(".limits.toml"):
            continue
        out = subprocess.run(["signoff", "validate", str(cfg.relative_to(ROOT))], cwd=ROOT, capture_output=True,
                             text=True)
        assert out.returncode == 0, out.stdout + out.stderr
