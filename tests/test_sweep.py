"""The table sweep: reuse and rebuild by manifest, failed runs, garbled sweep output, the resistor (DR4), stored
points of the real tt 27 C set against direct ngspice runs, and the noise fit. Three devices a set:
pfet_01v8_lvt on its own L axis (0.35 um up).

The manifest tests run on a tiny grid with the ngspice runs replaced by synthetic arrays (seconds); the real
tt 27 C set is built by the sweep into build/tables when it is not there (a session fixture, about 40 s).
"""
import json
from pathlib import Path

import numpy as np
import pytest

from tensyn import ngspice, sweep, tables

ROOT = Path(__file__).resolve().parent.parent
REAL_ROOT = ROOT / "build/tables"
REAL_RUNS = ROOT / "build/runs/tables"
RUNS = ROOT / "build/tests/sweep"


# --- a tiny grid and synthetic runs ------------------------------------------------------------------------------

@pytest.fixture
def tiny(monkeypatch):
    monkeypatch.setattr(tables, "L_GRID_UM", (0.5, 2.0))
    monkeypatch.setattr(tables, "VSB_V", np.array([0.0, 0.3]))
    monkeypatch.setattr(tables, "VGS_V", np.round(np.arange(0, 19) * 0.1, 6))
    monkeypatch.setattr(tables, "VDS_V", np.round(0.1 + np.arange(0, 5) * 0.4, 6))


def synthetic_run(calls):
    """A stand-in for run_device that records its calls and returns arrays in the stored format."""
    def run_device(device, corner, temp_c, folder):
        calls.append((device, corner, temp_c))
        l_um = tables.l_axis(device)
        shape = (len(l_um), len(tables.VSB_V), len(tables.VDS_V), len(tables.VGS_V))
        g = tables.VGS_V[None, None, None, :]
        i_d = np.broadcast_to(1e-9 * np.exp(10 * g), shape)
        arr = {"l_um": np.array(l_um), "vsb_v": tables.VSB_V, "vds_v": tables.VDS_V,
               "vgs_v": tables.VGS_V}
        arr.update({q: i_d for q in tables.QUANTITIES})
        sub = (shape[0], len(sweep.NOISE_VDS_V), len(sweep.NOISE_VSB_V), len(sweep.NOISE_VTH_OFFSETS_V))
        arr.update({"noise_f_hz": np.array(tables.NOISE_F_HZ), "noise_vds_v": np.array(sweep.NOISE_VDS_V),
                    "noise_vsb_v": np.array(sweep.NOISE_VSB_V),
                    "noise_vgs_v": np.broadcast_to(np.linspace(0.3, 1.2, sub[-1]), sub),
                    "noise_sid_a2hz": np.full(sub + (len(tables.NOISE_F_HZ),), 1e-22)})
        for key in ("noise_gm_s", "noise_id_a", "thermal_g", "flicker_k", "flicker_alpha"):
            arr[key] = np.ones(sub)
        return {"arrays": arr, "signs": {}, "seconds": 0.0, "noise_fit_worst": 0.0}
    return run_device


@pytest.fixture
def fake(monkeypatch):
    calls = []
    monkeypatch.setattr(sweep, "run_device", synthetic_run(calls))
    monkeypatch.setattr(sweep, "characterise_res", lambda corner, temp_c, folder: (
        calls.append(("res", corner, temp_c)) or (np.array(tables.RES_WIDTHS_UM), np.ones(3) * 2e3, np.zeros(3))))
    return calls


RUNS_A_SET = len(tables.DEVICES) + 1        # one run a device and one of the resistor


def test_equal_manifest_is_reused_changed_one_rebuilt(tiny, fake, tmp_path, monkeypatch):
    n = RUNS_A_SET
    folder = sweep.ensure_set("tt", 27, tmp_path, RUNS)
    assert len(fake) == n == 4 and sweep.is_current(folder, "tt", 27)
    assert [c[0] for c in fake] == ["nfet_01v8", "pfet_01v8", "pfet_01v8_lvt", "res"]
    sweep.ensure_set("tt", 27, tmp_path, RUNS)
    assert len(fake) == n, "an equal manifest was not reused"

    man = json.loads((folder / "manifest.json").read_text())
    man["request"]["corner"] = "ss"
    (folder / "manifest.json").write_text(json.dumps(man))
    sweep.ensure_set("tt", 27, tmp_path, RUNS)
    assert len(fake) == 2 * n, "a manifest of another corner was reused"
    assert tables.read_manifest(folder)["request"]["corner"] == "tt"

    monkeypatch.setattr(tables, "VSB_V", np.array([0.0, 0.2]))
    assert not sweep.is_current(folder, "tt", 27)
    sweep.ensure_set("tt", 27, tmp_path, RUNS)
    assert len(fake) == 3 * n, "a manifest of another VSB axis was reused"
    assert tables.read_manifest(folder)["request"]["vsb_v"] == [0.0, 0.2]

    monkeypatch.setattr(tables, "L_GRID_UM", (0.25, 0.5, 2.0))      # a new L reaches two devices, not the lvt
    assert not sweep.is_current(folder, "tt", 27)
    sweep.ensure_set("tt", 27, tmp_path, RUNS)
    assert len(fake) == 4 * n
    assert tables.read_manifest(folder)["request"]["l_um"] == {
        "nfet_01v8": [0.25, 0.5, 2.0], "pfet_01v8": [0.25, 0.5, 2.0], "pfet_01v8_lvt": [0.5, 2.0]}


def test_changed_kit_or_noise_rule_rebuilt(tiny, fake, tmp_path, monkeypatch):
    folder = sweep.ensure_set("tt", 27, tmp_path, RUNS)
    man = json.loads((folder / "manifest.json").read_text())
    man["facts"]["model_sha256"] = "0" * 64
    (folder / "manifest.json").write_text(json.dumps(man))
    assert not sweep.is_current(folder, "tt", 27)
    sweep.ensure_set("tt", 27, tmp_path, RUNS)
    assert len(fake) == 2 * RUNS_A_SET
    monkeypatch.setattr(sweep, "NOISE_VTH_OFFSETS_V", (-0.1, 0.0, 0.1))
    assert not sweep.is_current(folder, "tt", 27)
    monkeypatch.undo()
    monkeypatch.setattr(sweep, "NOISE_VSB_V", (0.0, 0.3))
    assert not sweep.is_current(folder, "tt", 27)


def test_unfinished_or_garbled_set_rebuilt(tiny, fake, tmp_path):
    folder = sweep.ensure_set("tt", 27, tmp_path, RUNS)
    (folder / "pfet_01v8_lvt.npz").unlink()
    assert not sweep.is_current(folder, "tt", 27)
    sweep.ensure_set("tt", 27, tmp_path, RUNS)
    (folder / "manifest.json").write_text("{garbled")
    assert not sweep.is_current(folder, "tt", 27)
    sweep.ensure_set("tt", 27, tmp_path, RUNS)
    assert len(fake) == 3 * RUNS_A_SET and sweep.is_current(folder, "tt", 27)


def test_bad_requests_refused(tmp_path):
    with pytest.raises(sweep.SweepError, match="corner"):
        sweep.main("nokit", 27, root=tmp_path)
    with pytest.raises(sweep.SweepError, match="temperature"):
        sweep.main("tt", 30, root=tmp_path)
    with pytest.raises(sweep.SweepError, match="--all"):
        sweep.main("tt", 27, all_sets=True, root=tmp_path)
    with pytest.raises(sweep.SweepError, match="jobs"):
        sweep.build([("tt", 27)], jobs=0, root=tmp_path)


# --- failed runs -------------------------------------------------------------------------------------------------

def test_nokit_model_fails_and_leaves_no_set(tiny, tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "MODEL_OF", {**tables.MODEL_OF, "nfet_01v8": "nokit_nfet_01v8"})
    with pytest.raises(ngspice.NgspiceError, match="unknown subckt.*nokit_nfet_01v8"):
        sweep.ensure_set("tt", 27, tmp_path, RUNS)
    assert list(tmp_path.iterdir()) == []


def test_corrupted_deck_fails_and_removes_stale_set(tiny, fake, tmp_path, monkeypatch):
    folder = sweep.ensure_set("tt", 27, tmp_path, RUNS)
    man = json.loads((folder / "manifest.json").read_text())
    man["request"]["l_um"] = [0.5]
    (folder / "manifest.json").write_text(json.dumps(man))
    monkeypatch.undo()                       # the real runner again, on a deck that ngspice cannot read
    monkeypatch.setattr(tables, "L_GRID_UM", (0.5, 2.0))
    monkeypatch.setattr(tables, "VSB_V", np.array([0.0, 0.3]))
    monkeypatch.setattr(tables, "VGS_V", np.round(np.arange(0, 19) * 0.1, 6))
    monkeypatch.setattr(tables, "VDS_V", np.round(0.1 + np.arange(0, 5) * 0.4, 6))
    monkeypatch.setattr(sweep, "mos_deck", lambda device, corner, temp_c: (
        "corrupted\nX1 d g\n.control\nop\n.endc\n.end\n", ["nz_l0_d0_b0_p0_vgs_v"]))
    with pytest.raises(ngspice.NgspiceError):
        sweep.ensure_set("tt", 27, tmp_path, RUNS)
    assert list(tmp_path.iterdir()) == []


# --- garbled sweep output ----------------------------------------------------------------------------------------

def synthetic_plots(device, swap=False, cgd_share=0.0):
    """DC plots as run_raw returns them for the tiny grid; `swap` exchanges the gate and drain sweeps."""
    s = sweep._sign(device)
    inst = sweep.instance(device)
    vg, vd = np.meshgrid(tables.VGS_V, tables.VDS_V)
    if swap:
        vg, vd = vd, vg
    plots = []
    for _ in tables.l_axis(device):
        for vsb in tables.VSB_V:
            p = {"v(g)": s * vg.ravel(), "v(d)": s * vd.ravel(), "v(b)": -s * vsb + 0 * vg.ravel()}
            for q in sweep.PARAMS:
                p[f"@{inst}[{q}]"] = 1e-6 * (1 + vg.ravel())
            p[f"@{inst}[cgg]"] = 1e-15 + 0 * vg.ravel()
            p[f"@{inst}[cgso]"] = p[f"@{inst}[cgdo]"] = p[f"@{inst}[cgbo]"] = 0 * vg.ravel()
            p[f"@{inst}[cgd]"] = cgd_share * 1e-15 + 0 * vg.ravel()
            p[f"@{inst}[cgs]"] = -0.5e-15 + 0 * vg.ravel()
            plots.append(p)
    return plots


def test_read_dc_checks_axes_counts_and_vectors(tiny):
    arr, _ = sweep.read_dc(synthetic_plots("pfet_01v8"), "pfet_01v8")
    assert arr["id_a"].shape == (2, 2, 5, 19) and (arr["id_a"] > 0).all()
    assert arr["cgs_f"].max() == pytest.approx(0.5e-15, rel=1e-4, abs=0)
    with pytest.raises(sweep.SweepError, match="swept gate voltages"):
        sweep.read_dc(synthetic_plots("nfet_01v8", swap=True), "nfet_01v8")
    with pytest.raises(sweep.SweepError, match="DC plots"):
        sweep.read_dc(synthetic_plots("nfet_01v8")[:-1], "nfet_01v8")
    plots = synthetic_plots("nfet_01v8")
    del plots[1]["@m.x1.msky130_fd_pr__nfet_01v8[gds]"]
    with pytest.raises(sweep.SweepError, match="missing"):
        sweep.read_dc(plots, "nfet_01v8")


def test_lvt_swept_from_035(monkeypatch):
    """The lvt pfet's deck steps only its own L (0.35 um up), its reader expects that many plots, and its noise
    figures are named for that axis."""
    monkeypatch.setattr(tables, "L_GRID_UM", (0.25, 0.35, 2.0))
    monkeypatch.setattr(tables, "VSB_V", np.array([0.0, 0.3]))
    monkeypatch.setattr(tables, "VGS_V", np.round(np.arange(0, 19) * 0.1, 6))
    monkeypatch.setattr(tables, "VDS_V", np.round(0.1 + np.arange(0, 5) * 0.4, 6))
    assert tables.l_axis("pfet_01v8_lvt") == (0.35, 2.0) and tables.l_axis("pfet_01v8") == (0.25, 0.35, 2.0)
    deck, figs = sweep.mos_deck("pfet_01v8_lvt", "tt", 27)
    _, std_figs = sweep.mos_deck("pfet_01v8", "tt", 27)
    assert [ln for ln in deck.splitlines() if ln.startswith("alterparam")] == ["alterparam lx=0.35", "alterparam lx=2"]
    assert "sky130_fd_pr__pfet_01v8_lvt l={lx}" in deck and ".param lx=0.35" in deck
    assert "@m.x1.msky130_fd_pr__pfet_01v8_lvt[gm]" in deck
    assert len(figs) == 2 * len(std_figs) // 3
    arr, _ = sweep.read_dc(synthetic_plots("pfet_01v8_lvt"), "pfet_01v8_lvt")
    assert arr["l_um"].tolist() == [0.35, 2.0] and arr["id_a"].shape == (2, 2, 5, 19)
    with pytest.raises(sweep.SweepError, match=r"pfet_01v8_lvt: 6 DC plots.*expected 2 L x 2 VSB = 4"):
        sweep.read_dc(synthetic_plots("pfet_01v8"), "pfet_01v8_lvt")


def test_vth_stored_signed(tiny):
    """vth is kept as BSIM4 reports it (n-type sense): a negative one (the lvt pfet at ff and fs 125 C) is not
    folded into a magnitude, while ID keeps its magnitude."""
    plots = synthetic_plots("pfet_01v8_lvt")
    inst = sweep.instance("pfet_01v8_lvt")
    plots[0][f"@{inst}[vth]"] = -0.034 + 0 * plots[0][f"@{inst}[vth]"]
    arr, signs = sweep.read_dc(plots, "pfet_01v8_lvt")
    assert arr["vth_v"][0, 0].max() == pytest.approx(-0.034, rel=1e-4) and arr["vth_v"][1, 1].min() > 0
    assert signs["vth"][0] == plots[0]["v(g)"].size
    deck, _ = sweep.mos_deck("pfet_01v8_lvt", "fs", 125)
    assert f"let vt = @{inst}[vth]" in deck and "abs(@" + inst + "[vth])" not in deck


def test_noise_points_kept_apart_at_the_axis_ends(monkeypatch):
    """The k-th noise point is clipped to 0 V + k * 25 mV and 1.8 V - (14 - k) * 25 mV: the lvt pfet's |vth| of
    34 mV (ff 125 C, L 0.35 um) no longer puts two points at 0 V. Offsets closer than the step are refused."""
    deck, _ = sweep.mos_deck("pfet_01v8_lvt", "ff", 125)
    lines = deck.splitlines()
    n = len(sweep.NOISE_VTH_OFFSETS_V)
    floors = [float(ln.split("<")[1]) for ln in lines if ln.startswith("if vgm <")][:n]
    ceils = [float(ln.split(">")[1]) for ln in lines if ln.startswith("if vgm >")][:n]
    assert floors == pytest.approx([0.025 * k for k in range(n)], abs=1e-12)
    assert ceils == pytest.approx([1.8 - 0.025 * (n - 1 - k) for k in range(n)], abs=1e-12)
    vth = 0.034
    got = [min(max(vth + off, lo), hi) for off, lo, hi in zip(sweep.NOISE_VTH_OFFSETS_V, floors, ceils)]
    assert got == pytest.approx([0.0, 0.025, 0.05, 0.075, 0.1, 0.125, 0.15, 0.175, 0.2, 0.225, 0.25, 0.275, 0.334,
                                 0.434, 0.534]) and len(set(got)) == n
    monkeypatch.setattr(sweep, "NOISE_VTH_OFFSETS_V", (-0.15, -0.14, 0.0))
    with pytest.raises(sweep.SweepError, match="rise by at least 0.025 V"):
        sweep.mos_deck("nfet_01v8", "tt", 27)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_noise_vth_read_at_each_bias_of_the_sub_grid(device):
    """Before each vth that places a block of noise points, the deck sets the drain and bulk to that block's VDS
    and VSB (signed for the pfet): every L walks the sub-grid's 12 biases, VDS outer, VSB inner."""
    s = sweep._sign(device)
    lines = sweep.mos_deck(device, "tt", 27)[0].splitlines()
    reads = [n for n, ln in enumerate(lines) if ln.startswith("let vt = ")]
    want = [(s * vds, -s * vsb) for vds in sweep.NOISE_VDS_V for vsb in sweep.NOISE_VSB_V]
    assert len(reads) == len(tables.l_axis(device)) * len(want)
    for n, (vd, vb) in zip(reads, want * len(tables.l_axis(device))):
        block = lines[n - 4:n]
        assert block[:2] == [f"alter vb dc={vb:g}", f"alter vd dc={vd:g}"] and block[3] == "op", block


def test_negative_cap_just_inside_clipped_just_past_refused(tiny):
    """cgd_f = -cgd here: 4.9% of cgg below zero is stored as 0, 5.1% is an error (CAP_NEG_TOL = 5%)."""
    assert sweep.CAP_NEG_TOL == 0.05
    arr, signs = sweep.read_dc(synthetic_plots("nfet_01v8", cgd_share=0.049), "nfet_01v8")
    assert (arr["cgd_f"] == 0).all() and signs["clipped_to_zero"]["cgd_f"] == arr["cgd_f"].size
    assert signs["clipped_to_zero"]["cgd_f_worst_share_of_cgg"] == pytest.approx(0.049, rel=1e-3)
    with pytest.raises(sweep.SweepError, match="cgd_f .*negative beyond 5%"):
        sweep.read_dc(synthetic_plots("nfet_01v8", cgd_share=0.051), "nfet_01v8")


def test_round_mantissa_bound_and_refusals():
    x = np.geomspace(1e-30, 1e3, 2001)
    r = sweep.round_mantissa(x)
    assert r.dtype == np.float32 and np.max(np.abs(r / x - 1)) <= 2.0 ** -15 + 1e-7
    with pytest.raises(sweep.SweepError):
        sweep.round_mantissa([1.0, np.nan])
    with pytest.raises(sweep.SweepError):
        sweep.round_mantissa([1.0], bits=23)


def test_noise_fit_exact_and_refusals():
    f = np.array(tables.NOISE_F_HZ)
    th = 8 / 3 * sweep.K_B * 300.15 * 1e-4
    s = 1.3 * th + 2e-18 / f ** 0.9
    g, k, a, err = sweep.fit_noise(f, s, 1e-4, 27)
    assert (g, k, a) == pytest.approx((1.3, 2e-18, 0.9), rel=1e-3) and err < 1e-4
    with pytest.raises(sweep.SweepError, match="positive"):
        sweep.fit_noise(f, np.where(f > 1e6, 0.0, s), 1e-4, 27)
    with pytest.raises(sweep.SweepError, match="3 or more"):
        sweep.fit_noise(f[:2], s[:2], 1e-4, 27)


def test_nnls_pair_is_scipys_nnls():
    """The two-unknown solver of the noise fit's alpha grid against scipy's nnls, free and on either bound."""
    from scipy.optimize import nnls
    rng = np.random.default_rng(3)                  # fixed seed
    u = rng.uniform(0.1, 2.0, (200, 4))
    v = rng.uniform(-1.0, 2.0, (200, 3, 4))
    bounds = 0
    for n in range(200):
        g, k = sweep._nnls_pair(u[n], v[n])
        for r in range(3):
            (g0, k0), _ = nnls(np.column_stack([u[n], v[n, r]]), np.ones(4))
            assert (g[r], k[r]) == pytest.approx((g0, k0), rel=1e-9, abs=1e-12)
            bounds += (g0 == 0) or (k0 == 0)
    assert 50 < bounds < 550


def test_resistor_fit_refuses_a_dead_current():
    figs = {f"res_w{i}_l{j}_a": 1e-6 for i in range(3) for j in range(3)}
    figs["res_w1_l2_a"] = 0.0
    with pytest.raises(sweep.SweepError, match="0.69"):
        sweep.fit_res(figs)


# --- the real tt 27 C set ----------------------------------------------------------------------------------------

@pytest.fixture(scope="session")
def real():
    """The real tt 27 C set, built by the sweep when absent; a failure to build fails, never skips."""
    folder = sweep.ensure_set("tt", 27, REAL_ROOT, REAL_RUNS)
    return {dev: dict(np.load(folder / f"{dev}.npz")) for dev in tables.DEVICES} | {
        "res": dict(np.load(folder / tables.RES_FILE)), "manifest": tables.read_manifest(folder)}


def test_real_set_holds_the_lvt_on_its_axis_and_the_card(real):
    assert real["pfet_01v8_lvt"]["l_um"].tolist() == [0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]
    assert real["pfet_01v8"]["l_um"].tolist() == list(tables.L_GRID_UM)
    card = real["manifest"]["facts"]["res_card_tc"]
    assert card["source"].endswith("continuous/models_resistors.spice:195")
    for key in tables.RES_CARD_KEYS:
        assert float(real["res"][key]) == card[key]


def res_direct(temp_c, folder):
    """Current of 8.5 um of res_xhigh_po_0p35 with 1 V across, straight from ngspice."""
    deck = "\n".join(["res_xhigh_po_0p35, 8.5 um at 1 V", "* Include", *ngspice.header("tt", temp_c),
                      "* Force", "v1 a 0 1", "* DUT", "x1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=8.5",
                      "* Control", ".control", "op", "let i1 = -i(v1)", 'echo "i1_a = $&i1"', ".endc", ".end", ""])
    return ngspice.run(deck, folder, ["i1_a"], name="res")["i1_a"]


@pytest.mark.parametrize("temp_c", [27, 125])
def test_resistor_against_drawn_length(real, temp_c):
    """DR4: R = rsh * L/W + 2 * rhead of the characterisation against ngspice's own current, within 1%."""
    if temp_c == 27:
        w, rsh, rhead = real["res"]["w_um"], real["res"]["rsh_ohm"], real["res"]["rhead_ohm"]
    else:
        w, rsh, rhead = sweep.characterise_res("tt", temp_c, RUNS / f"res_{temp_c}")
    k = int(np.argmin(np.abs(np.asarray(w) - 0.35)))
    r_table = rsh[k] * 8.5 / 0.35 + 2 * rhead[k]
    r_sim = 1.0 / res_direct(temp_c, RUNS / f"res_direct_{temp_c}")
    assert r_table == pytest.approx(r_sim, rel=0.01)


# Points (L um, |VGS|, |VDS|, |VSB|) on the grid; the second has every index different from the first.
POINTS = [(0.5, 0.6, 0.9, 0.0), (1.0, 0.75, 1.2, 0.3)]


def direct_op(folder):
    """Terminal drain current, gm and gds of each POINT for every device, from one ngspice op."""
    lines = ["direct ops of the table points", "* Include", *ngspice.header("tt", 27), "* Force and DUT"]
    figs = []
    for k, dev in enumerate(tables.DEVICES):
        s = sweep._sign(dev)
        for n, (l_um, vgs, vds, vsb) in enumerate(POINTS):
            tag = f"d{k}p{n}"
            lines += [f"vg{tag} g{tag} 0 {s * vgs:g}", f"vd{tag} d{tag} 0 {s * vds:g}",
                      f"vb{tag} b{tag} 0 {-s * vsb:g}",
                      f"x{tag} d{tag} g{tag} 0 b{tag} {tables.MODEL_OF[dev]} l={l_um:g} w={tables.FINGER_W_UM:g} nf=1"]
    lines += ["* Control", ".control", "op"]
    for k, dev in enumerate(tables.DEVICES):
        for n in range(len(POINTS)):
            tag = f"d{k}p{n}"
            inst = f"m.x{tag}.m{tables.MODEL_OF[dev]}"
            lines += [f"let id_{tag} = abs(i(vd{tag}))", f"let gm_{tag} = @{inst}[gm]",
                      f"let gds_{tag} = @{inst}[gds]"]
            for q in ("id", "gm", "gds"):
                lines.append(f'echo "{q}_{tag} = $&{q}_{tag}"')
                figs.append(f"{q}_{tag}")
    lines += [".endc", ".end", ""]
    return ngspice.run("\n".join(lines), folder, figs, name="points")


def test_stored_points_against_direct_op(real):
    """ID (terminal current), gm and gds of stored points within 0.5%: catches a swapped or shifted axis."""
    got = direct_op(RUNS / "points")
    for k, dev in enumerate(tables.DEVICES):
        arr = real[dev]
        for n, (l_um, vgs, vds, vsb) in enumerate(POINTS):
            ix = (int(np.argmin(np.abs(arr["l_um"] - l_um))), int(np.argmin(np.abs(arr["vsb_v"] - vsb))),
                  int(np.argmin(np.abs(arr["vds_v"] - vds))), int(np.argmin(np.abs(arr["vgs_v"] - vgs))))
            assert (arr["l_um"][ix[0]], arr["vsb_v"][ix[1]], arr["vds_v"][ix[2]], arr["vgs_v"][ix[3]]) == \
                pytest.approx((l_um, vsb, vds, vgs), abs=1e-9)
            tag = f"d{k}p{n}"
            for q, key in (("id", "id_a"), ("gm", "gm_s"), ("gds", "gds_s")):
                assert float(arr[key][ix]) == pytest.approx(got[f"{q}_{tag}"], rel=0.005), (dev, n, q)


def test_noise_fit_reproduces_the_simulated_densities(real):
    """At every sub-grid point of both devices, the stored fit gives the four stored densities within 10%."""
    for dev in tables.DEVICES:
        arr = real[dev]
        f = arr["noise_f_hz"]
        th = 8 / 3 * sweep.K_B * (27 + 273.15) * arr["noise_gm_s"].astype(float)
        fit = (th * arr["thermal_g"])[..., None] + arr["flicker_k"][..., None] * f ** -arr["flicker_alpha"][..., None]
        assert np.max(np.abs(fit / arr["noise_sid_a2hz"] - 1)) < 0.10, dev
        assert arr["noise_vgs_v"].shape == (len(tables.l_axis(dev)), len(sweep.NOISE_VDS_V), len(sweep.NOISE_VSB_V),
                                            len(sweep.NOISE_VTH_OFFSETS_V))


def test_stored_noise_against_direct_noise_run(real):
    """The stored densities at nfet L = 0.5 um, VDS 0.6 V, VSB 0.4 V, the point at vth, against a direct .noise
    run, within 1% (a swapped VDS and VSB index reads VDS 0.9 V, VSB 0.2 V)."""
    arr = real["nfet_01v8"]
    il = int(np.argmin(np.abs(arr["l_um"] - 0.5)))
    at = (il, sweep.NOISE_VDS_V.index(0.6), sweep.NOISE_VSB_V.index(0.4), sweep.NOISE_VTH_OFFSETS_V.index(0.0))
    vgs = float(arr["noise_vgs_v"][at])
    deck = "\n".join([
        "direct drain-current noise", "* Include", *ngspice.header("tt", 27),
        "* Force", f"vg g 0 {vgs:.6f} ac 1", "vd d 0 0.6", "vb b 0 -0.4", "hout nout 0 vd 1",
        "* DUT", f"x1 d g 0 b sky130_fd_pr__nfet_01v8 l=0.5 w={tables.FINGER_W_UM:g} nf=1",
        "* Control", ".control", "noise v(nout) vg dec 1 10 1e7",
        *[f'let s{j} = noise1.onoise_spectrum[{2 * j}]\necho "s{j} = $&s{j}"' for j in range(4)],
        ".endc", ".end", ""])
    got = ngspice.run(deck, RUNS / "noise", [f"s{j}" for j in range(4)], name="noise")
    for j in range(4):
        assert float(arr["noise_sid_a2hz"][at + (j,)]) == pytest.approx(got[f"s{j}"] ** 2, rel=0.01, abs=0)


def noise_figs(vgs_step=0.1, hz=None):
    """Echoed noise figures of the tiny grid as ngspice prints them: S = thermal + 1/f at each point."""
    figs = {}
    f = np.array(tables.NOISE_F_HZ)
    sizes = (len(tables.L_GRID_UM), len(sweep.NOISE_VDS_V), len(sweep.NOISE_VSB_V), len(sweep.NOISE_VTH_OFFSETS_V))
    for i, d, b, k in np.ndindex(*sizes):
        p = sweep.noise_prefix(i, d, b, k)
        figs.update({f"{p}_vgs_v": 0.4 + vgs_step * k, f"{p}_id_a": 1e-6, f"{p}_gm_s": 2e-5 * (1 + 0.1 * d + 0.2 * b)})
        s = 8 / 3 * sweep.K_B * 300.15 * 2e-5 * (1 + 0.1 * d + 0.2 * b) + 1e-18 / f
        for j in range(f.size):
            figs[f"{p}_f{j}"] = float(np.sqrt(s[j]))
            figs[f"{p}_hz{j}"] = float(f[j] if hz is None else hz[j])
    return figs


def test_read_noise_checks_frequencies_and_sub_grid(tiny):
    out, worst = sweep.read_noise(noise_figs(), 27)
    assert out["thermal_g"] == pytest.approx(np.ones((2, 4, 3, 15)), rel=1e-3) and worst < 1e-4
    assert out["noise_gm_s"][1, 3, 2, 5] == pytest.approx(2e-5 * 1.7, rel=1e-12)
    assert out["noise_vds_v"].tolist() == [0.3, 0.6, 0.9, 1.2] and out["noise_vsb_v"].tolist() == [0.0, 0.2, 0.4]
    with pytest.raises(sweep.SweepError, match="simulated at"):
        sweep.read_noise(noise_figs(hz=[10, 1e3, 1e5, 1.1e7]), 27)
    with pytest.raises(sweep.SweepError, match="collapsed"):
        sweep.read_noise(noise_figs(vgs_step=0.0), 27)


def test_one_failed_set_fails_the_build_but_not_the_others(tiny, fake, tmp_path, monkeypatch):
    good = sweep.run_device

    def run_device(device, corner, temp_c, folder):
        if corner == "ss":
            raise ngspice.NgspiceError("ngspice exited 1 on a deck of ss")
        return good(device, corner, temp_c, folder)

    monkeypatch.setattr(sweep, "run_device", run_device)
    with pytest.raises(sweep.SweepError, match="1 of 2 sets failed: ss_27"):
        sweep.build([("ss", 27), ("tt", 27)], jobs=1, root=tmp_path, runs=RUNS)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["tt_27"]


def test_cli_refuses_an_incomplete_request(capsys):
    from tensyn import cli
    assert cli.main(["tables", "--temp", "27"]) == 2
    assert "--corner" in capsys.readouterr().err
