"""The gm/ID lookup: hand arithmetic on a synthetic set, every refusal, and the real tt 27 C set against ngspice.

The sets hold three devices; pfet_01v8_lvt only from L = 0.35 um (its kit bins start there).

The synthetic set has the real axes (the manifest must match request()) and values in which VGS, VDS, VSB and
L each move every quantity differently, so a swapped axis, edge or weight gives another number. It is written
with tables.save_device/save_resistor/write_manifest, once a session, under pytest's tmp folder.
"""
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from tensyn import ngspice, tables
from tensyn.sweep import NOISE_VDS_V, NOISE_VSB_V

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/tests/tables"
REAL_ROOT = ROOT / "build/tables"


# --- the synthetic set ---------------------------------------------------------------------------------------

CARD_TC = {"tc1_per_k": -2.47e-3, "tc2_per_k2": 2.7e-6, "tnom_c": 25.0}


def synthetic_device(sign, device="nfet_01v8"):
    """Arrays of one device on the real axes (its own L axis); `sign` (+1 nfet, -1 pfet) only changes the numbers
    a little."""
    l_um = np.array(tables.l_axis(device), float)
    a = np.arange(l_um.size)[:, None, None, None]
    b = tables.VSB_V[None, :, None, None]
    d = tables.VDS_V[None, None, :, None]
    g = tables.VGS_V[None, None, None, :]
    i_d = 1e-9 * np.exp(12 * g - 2.0 * b + 0.1 * sign * d) * (1 + 0.3 * d ** 2) * (1 + 0.1 * a)
    gm_id = 30 * (1 - 0.5 * np.exp(-g / 0.05)) / (1 + (g / 0.4) ** 2) * (1 + 0.02 * d - 0.1 * b ** 2) * (1 - 0.01 * a)
    gm = gm_id * i_d
    cgg = 1e-15 * (2 + g ** 2) * (1 + 0.1 * a) * (1 + 0.05 * b)
    vth = 0.5 + 0.3 * (np.sqrt(0.7 + b) - np.sqrt(0.7)) - 0.05 * d + 0.01 * a + 0.0 * g
    full = np.broadcast_to
    shape = (l_um.size, tables.VSB_V.size, tables.VDS_V.size, tables.VGS_V.size)
    arr = {
        "l_um": l_um, "vsb_v": tables.VSB_V, "vds_v": tables.VDS_V, "vgs_v": tables.VGS_V,
        "id_a": i_d, "gm_s": gm, "gds_s": i_d * (0.5 / (1 + 5 * d) + 0.1 * b + 0.01 * g),
        "gmb_s": gm * (0.2 + 0.1 * b + 0.02 * d), "cgg_f": cgg, "cgs_f": 0.7 * cgg * (1 - 0.1 * d),
        "cgd_f": 0.1 * cgg * (1 - 0.3 * d) + 0 * b, "vth_v": vth,
        "vdsat_v": 0.05 + 0.5 * np.maximum(g - vth, 0) + 0.01 * d + 0.001 * b,
    }
    arr = {k: (full(v, shape) if k in tables.QUANTITIES else v) for k, v in arr.items()}
    arr.update(synthetic_noise(l_um))
    return arr


def synthetic_noise(l_um):
    """A noise sub-grid of four points a bias on NOISE_VDS_V x NOISE_VSB_V, each of L, VDS, VSB and the point
    moving g, K and alpha differently. gm/ID falls 20, 16, 12, 8 /V (scaled by the bias) but at L 1.5 um, where
    the second point repeats the first, and at L 3 um, where it rises."""
    a = np.arange(l_um.size)[:, None, None, None]
    d = np.array(NOISE_VDS_V)[None, :, None, None]
    b = np.array(NOISE_VSB_V)[None, None, :, None]
    k = np.arange(4)[None, None, None, :]
    sub = (l_um.size, len(NOISE_VDS_V), len(NOISE_VSB_V), 4)
    gm_id = np.broadcast_to((20.0 - 4 * k) * (1 + 0.1 * d) * (1 + 0.3 * b), sub).copy()
    gm_id[l_um == 1.5, ..., 1] = gm_id[l_um == 1.5, ..., 0]
    gm_id[l_um == 3.0] = gm_id[l_um == 3.0][..., ::-1]
    i_d = np.broadcast_to(1e-6 * (1 + k ** 2) * (1 + 0.5 * d) * (1 - 0.5 * b), sub)
    f = np.array(tables.NOISE_F_HZ)
    return {
        "noise_f_hz": f, "noise_vds_v": np.array(NOISE_VDS_V), "noise_vsb_v": np.array(NOISE_VSB_V),
        "noise_vgs_v": np.broadcast_to(0.3 + 0.2 * k + 0.01 * a + 0.05 * b, sub),
        "noise_gm_s": gm_id * i_d, "noise_id_a": i_d,
        "thermal_g": np.broadcast_to(1.0 + 0.1 * k + 0.4 * d + 1.5 * b + 0.02 * a, sub),
        "flicker_k": np.broadcast_to(3e-18 * (1 + k) ** 2 * np.exp(0.5 * d + 2 * b), sub),
        "flicker_alpha": np.broadcast_to(0.8 + 0.01 * a + 0.02 * k + 0.2 * d + 0.5 * b, sub),
        "noise_sid_a2hz": np.broadcast_to(1e-23 + 3e-18 / f ** 0.85, sub + f.shape),
    }


def write_synthetic(root, corner="tt", temp_c=27):
    folder = tables.set_dir(corner, temp_c, root)
    for dev, sign in (("nfet_01v8", 1), ("pfet_01v8", -1), ("pfet_01v8_lvt", -1)):
        tables.save_device(folder, dev, synthetic_device(sign, dev))
    tables.save_resistor(folder, tables.RES_WIDTHS_UM, [2000.0, 1990.0, 1980.0], [80.0, 40.0, 20.0], CARD_TC)
    tables.write_manifest(folder, corner, temp_c, {"model_lib": "synthetic", "model_sha256": "none",
                                                    "ngspice": "none"})
    return folder


@pytest.fixture(scope="session")
def syn_root(tmp_path_factory):
    root = tmp_path_factory.mktemp("tables")
    write_synthetic(root)
    return root


@pytest.fixture(scope="session")
def syn(syn_root):
    return tables.load("tt", 27, syn_root)


@pytest.fixture(scope="session")
def stored(syn_root):
    """The stored float32 node values, read straight from the file for the hand arithmetic."""
    with np.load(tables.set_dir("tt", 27, syn_root) / "nfet_01v8.npz") as npz:
        return {k: npz[k].astype(float) for k in npz.files}


def node(stored, key, l, b, d, g):
    """One stored value at index (L, VSB, VDS, VGS)."""
    return stored[key][l, b, d, g]


# --- the lookup against hand arithmetic ----------------------------------------------------------------------

L1 = 6     # L = 1 um


def test_on_a_node_gives_the_stored_values(syn, stored):
    got = syn.device("nfet_01v8").at(1.0, 0.5, 0.6, 0.1)
    for key in tables.QUANTITIES:
        assert got[key] == pytest.approx(node(stored, key, L1, 2, 11, 50), rel=1e-12)
    assert got["gm_id"] == pytest.approx(node(stored, "gm_s", L1, 2, 11, 50) / node(stored, "id_a", L1, 2, 11, 50))


@pytest.mark.parametrize("s", [0.25, 0.75])
def test_vgs_log_linear_id(syn, stored, s):
    """VGS = 0.50 + s * 10 mV at VDS 0.6, VSB 0.1: ID = I(0.50)^(1-s) * I(0.51)^s; gm = (linear gm/ID) * ID."""
    i0, i1 = node(stored, "id_a", L1, 2, 11, 50), node(stored, "id_a", L1, 2, 11, 51)
    r0 = node(stored, "gm_s", L1, 2, 11, 50) / i0
    r1 = node(stored, "gm_s", L1, 2, 11, 51) / i1
    got = syn.device("nfet_01v8").at(1.0, 0.50 + s * 0.01, 0.6, 0.1)
    want_id = i0 ** (1 - s) * i1 ** s
    assert got["id_a"] == pytest.approx(want_id, rel=1e-9)
    assert got["gm_s"] == pytest.approx(((1 - s) * r0 + s * r1) * want_id, rel=1e-9)
    assert got["vth_v"] == pytest.approx((1 - s) * node(stored, "vth_v", L1, 2, 11, 50)
                                         + s * node(stored, "vth_v", L1, 2, 11, 51), rel=1e-12)


@pytest.mark.parametrize("u", [0.25, 0.75])
def test_vds_linear_ratios(syn, stored, u):
    """VDS = 0.60 + u * 50 mV at VGS 0.5, VSB 0.1: gm/ID and gds/ID linear between the two VDS nodes."""
    got = syn.device("nfet_01v8").at(1.0, 0.5, 0.60 + u * 0.05, 0.1)
    for key, ratio in (("gm_s", "gm_id"), ("gds_s", "gds_id")):
        r0 = node(stored, key, L1, 2, 11, 50) / node(stored, "id_a", L1, 2, 11, 50)
        r1 = node(stored, key, L1, 2, 12, 50) / node(stored, "id_a", L1, 2, 12, 50)
        assert got[ratio] == pytest.approx((1 - u) * r0 + u * r1, rel=1e-9)
    want_id = node(stored, "id_a", L1, 2, 11, 50) ** (1 - u) * node(stored, "id_a", L1, 2, 12, 50) ** u
    assert got["id_a"] == pytest.approx(want_id, rel=1e-9)


@pytest.mark.parametrize("t", [0.25, 0.75])
def test_vsb_log_linear_id(syn, stored, t):
    """VSB = 0.05 + t * 50 mV (between the 0.05 and 0.1 nodes): log-linear ID, linear vth and cgg/ID."""
    got = syn.device("nfet_01v8").at(1.0, 0.5, 0.6, 0.05 + t * 0.05)
    i0, i1 = node(stored, "id_a", L1, 1, 11, 50), node(stored, "id_a", L1, 2, 11, 50)
    want_id = i0 ** (1 - t) * i1 ** t
    assert got["id_a"] == pytest.approx(want_id, rel=1e-9)
    c = (1 - t) * node(stored, "cgg_f", L1, 1, 11, 50) / i0 + t * node(stored, "cgg_f", L1, 2, 11, 50) / i1
    assert got["cgg_f"] == pytest.approx(c * want_id, rel=1e-9, abs=0)
    assert got["vth_v"] == pytest.approx((1 - t) * node(stored, "vth_v", L1, 1, 11, 50)
                                         + t * node(stored, "vth_v", L1, 2, 11, 50), rel=1e-12)


def bilinear_id(stored, l, b0, t, d0, u, g):
    """log ID bilinear over (VSB node b0 + t, VDS node d0 + u) at one VGS node, by hand."""
    ln = np.log
    return np.exp((1 - t) * (1 - u) * ln(node(stored, "id_a", l, b0, d0, g))
                  + (1 - t) * u * ln(node(stored, "id_a", l, b0, d0 + 1, g))
                  + t * (1 - u) * ln(node(stored, "id_a", l, b0 + 1, d0, g))
                  + t * u * ln(node(stored, "id_a", l, b0 + 1, d0 + 1, g)))


def test_vds_and_vsb_swapped(syn, stored):
    """(VDS 0.125, VSB 0.15) and (VDS 0.15, VSB 0.125) at VGS 0.4 give different, hand-computed IDs.

    First: VDS between nodes 0.10 and 0.15 (u = 0.5), VSB between 0.1 and 0.2 (t = 0.5).
    Second: VDS on node 0.15 (index 2, u = 0), VSB between 0.1 and 0.2 (t = 0.25).
    """
    dev = syn.device("nfet_01v8")
    a = dev.at(1.0, 0.4, 0.125, 0.15)["id_a"]
    b = dev.at(1.0, 0.4, 0.15, 0.125)["id_a"]
    assert a == pytest.approx(bilinear_id(stored, L1, 2, 0.5, 1, 0.5, 40), rel=1e-9)
    assert b == pytest.approx(bilinear_id(stored, L1, 2, 0.25, 2, 0.0, 40), rel=1e-9)
    assert abs(a / b - 1) > 0.05


def test_trilinear_by_hand(syn, stored):
    """VGS 0.503 (s = 0.3), VDS 0.61 (u = 0.2), VSB 0.16 (t = 0.6 between 0.1 and 0.2): eight nodes, by hand."""
    s, u, t = 0.3, 0.2, 0.6
    ln = 0.0
    gm_id = 0.0
    for db, wb in ((0, 1 - t), (1, t)):
        for dd, wd in ((0, 1 - u), (1, u)):
            for dg, wg in ((0, 1 - s), (1, s)):
                i_d = node(stored, "id_a", L1, 2 + db, 11 + dd, 50 + dg)
                ln += wb * wd * wg * np.log(i_d)
                gm_id += wb * wd * wg * node(stored, "gm_s", L1, 2 + db, 11 + dd, 50 + dg) / i_d
    got = syn.device("nfet_01v8").at(1.0, 0.503, 0.61, 0.16)
    assert got["id_a"] == pytest.approx(np.exp(ln), rel=1e-9)
    assert got["gm_s"] == pytest.approx(gm_id * np.exp(ln), rel=1e-9)


def test_l_only_on_the_grid(syn, stored):
    """L = 0.75 and 1 um each give their own nodes: nothing blends two L."""
    dev = syn.device("nfet_01v8")
    for l_um, li in ((0.75, 5), (1.0, 6)):
        assert dev.at(l_um, 0.5, 0.6, 0.1)["id_a"] == pytest.approx(node(stored, "id_a", li, 2, 11, 50), rel=1e-12)


def test_vectorised_equals_pointwise(syn):
    dev = syn.device("pfet_01v8")
    rng = np.random.default_rng(3)           # fixed seed
    vgs, vds, vsb = rng.uniform(0, 1.8, 50), rng.uniform(0.05, 1.8, 50), rng.uniform(0, 0.6, 50)
    l = np.array(tables.L_GRID_UM)[rng.integers(0, 11, 50)]
    many = dev.at(l, vgs, vds, vsb)
    for i in (0, 17, 49):
        one = dev.at(l[i], vgs[i], vds[i], vsb[i])
        for key in ("id_a", "gm_s", "gds_s", "cgd_f", "vdsat_v"):
            assert many[key][i] == pytest.approx(float(one[key]), rel=1e-12)


@pytest.mark.parametrize("target", [25.0, 12.0, 3.0])
def test_vgs_for_gm_id_inverts_at(syn, target):
    """The VGS found gives back the target through at(), and lies above the gm/ID peak."""
    dev = syn.device("nfet_01v8")
    vgs = float(dev.vgs_for_gm_id(1.0, target, 0.62, 0.15))
    assert float(dev.at(1.0, vgs, 0.62, 0.15)["gm_id"]) == pytest.approx(target, rel=1e-9)
    curve = dev.gm_id_curve(1.0, 0.62, 0.15)
    assert vgs >= tables.VGS_V[int(np.argmax(curve))]


def test_vgs_for_gm_id_vectorised(syn):
    """Several biases in one call (one curve each) equal one call a bias."""
    dev = syn.device("pfet_01v8")
    vds, vsb, target = np.array([0.3, 1.7, 0.3]), np.array([0.5, 0.05, 0.05]), np.array([20.0, 8.0, 8.0])
    many = dev.vgs_for_gm_id(1.5, target, vds, vsb)
    for i in range(3):
        assert many[i] == pytest.approx(float(dev.vgs_for_gm_id(1.5, target[i], vds[i], vsb[i])), abs=1e-12)
    assert many[1] != pytest.approx(many[2], abs=1e-4)


def test_vgs_for_gm_id_by_hand(syn, stored):
    """At a node (VDS 0.6, VSB 0.1) the answer is linear between the two VGS nodes whose gm/ID bracket it."""
    g = stored["gm_s"][L1, 2, 11] / stored["id_a"][L1, 2, 11]
    k = 60
    for w in (0.25, 0.75):
        target = (1 - w) * g[k] + w * g[k + 1]
        vgs = float(syn.device("nfet_01v8").vgs_for_gm_id(1.0, target, 0.6, 0.1))
        assert vgs == pytest.approx(tables.VGS_V[k] + w * 0.01, abs=1e-12)


def test_resistor_and_noise_getters(syn):
    assert syn.resistor(0.69) == (1990.0, 40.0)
    assert syn.resistor(1.41) == (1980.0, 20.0)
    rsh, rhead = syn.resistor(0.35)
    res = syn.resistor(0.35)
    assert (rsh, rhead) == (res.rsh_ohm, res.rhead_ohm) == (2000.0, 80.0) and res.w_um == 0.35
    assert (res.tc1_per_k, res.tc2_per_k2, res.tnom_c) == (-2.47e-3, 2.7e-6, 25.0)
    assert res.card_factor(25.0) == 1.0
    assert res.card_factor(125) == pytest.approx(1 - 2.47e-3 * 100 + 2.7e-6 * 100 ** 2, rel=1e-12)
    assert res.card_factor(np.array([-40.0, 125.0])) == pytest.approx([1.1719575, 0.7800], abs=1e-9)
    nz = syn.device("nfet_01v8").noise(1.5, vds=0.62, vsb=0.25)          # the nearest bias: 0.6 V, 0.2 V
    assert (nz["vds_v"], nz["vsb_v"]) == (0.6, 0.2)
    assert nz["flicker_alpha"] == pytest.approx([1.09 + 0.02 * k for k in range(4)])
    assert nz["gm_id"] == pytest.approx(np.array([20, 20, 12, 8]) * 1.06 * 1.06, rel=1e-6)
    assert nz["vgs_v"] == pytest.approx([0.38, 0.58, 0.78, 0.98])


# --- refusals ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("vgs,vds,vsb,axis,near", [
    (-1e-6, 0.9, 0.1, "VGS", "0 V"), (1.8 + 1e-6, 0.9, 0.1, "VGS", "1.8 V"),
    (0.5, 0.05 - 1e-6, 0.1, "VDS", "0.05 V"), (0.5, 1.8 + 1e-6, 0.1, "VDS", "1.8 V"),
    (0.5, 0.9, -1e-6, "VSB", "0 V"), (0.5, 0.9, 0.75 + 1e-6, "VSB", "0.75 V"),
])
def test_just_past_each_axis_end(syn, vgs, vds, vsb, axis, near):
    dev = syn.device("nfet_01v8")
    with pytest.raises(tables.Uncharacterised, match=f"{axis} = .* past the swept {axis} axis.*nearest "
                                                     f"characterised {axis} = {near}"):
        dev.at(1.0, vgs, vds, vsb)
    dev.at(1.0, min(max(vgs, 0), 1.8), min(max(vds, 0.05), 1.8), min(max(vsb, 0), 0.75))   # the end itself is kept


def test_pfet_refuses_signed_voltages(syn):
    with pytest.raises(tables.Uncharacterised, match="VSD = -0.9 V is past"):
        syn.device("pfet_01v8").at(1.0, 0.8, -0.9, 0.0)


def test_one_point_past_in_an_array_refuses_all(syn):
    with pytest.raises(tables.Uncharacterised, match="1 point"):
        syn.device("nfet_01v8").at(1.0, [0.3, 0.4, 1.81], 0.9, 0.1)


def test_l_off_the_grid(syn):
    with pytest.raises(tables.Uncharacterised, match=r"L = 0.2 um is off the L grid; nearest characterised L = 0.18"):
        syn.device("nfet_01v8").at(0.2, 0.5, 0.9, 0.1)


def test_lvt_axis_starts_at_035(syn):
    """pfet_01v8_lvt holds 0.35 to 4 um; the other two the whole grid."""
    assert tuple(syn.device("pfet_01v8_lvt").l_um) == (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
    assert tuple(syn.device("pfet_01v8").l_um) == tables.L_GRID_UM == tuple(syn.device("nfet_01v8").l_um)
    assert syn.request["l_um"]["pfet_01v8_lvt"] == [0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]
    assert syn.device("sky130_fd_pr__pfet_01v8_lvt") is syn.device("pfet_01v8_lvt")


def test_lvt_at_035_is_its_first_node(syn):
    with np.load(syn.folder / "pfet_01v8_lvt.npz") as npz:
        want = float(npz["id_a"][0, 2, 11, 50])
    assert float(syn.device("pfet_01v8_lvt").at(0.35, 0.5, 0.6, 0.1)["id_a"]) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("l_um", [0.15, 0.18, 0.25])
def test_lvt_below_its_bins_refused(syn, l_um):
    dev = syn.device("pfet_01v8_lvt")
    with pytest.raises(tables.Uncharacterised, match=rf"pfet_01v8_lvt: L = {l_um:g} um is not characterised.*"
                                                     r"nearest characterised L = 0.35 um"):
        dev.at(l_um, 0.8, 0.9, 0.0)
    with pytest.raises(tables.Uncharacterised, match="nearest characterised L = 0.35 um"):
        dev.vgs_for_gm_id(l_um, 10.0, 0.9, 0.0)
    with pytest.raises(tables.Uncharacterised, match="nearest characterised L = 0.35 um"):
        dev.noise(l_um)


def test_gm_id_above_the_peak(syn):
    with pytest.raises(tables.Uncharacterised, match=r"gm/ID = 40 /V is reached by no VGS.*nearest characterised"):
        syn.device("nfet_01v8").vgs_for_gm_id(1.0, 40.0, 0.9, 0.1)


def test_gm_id_below_the_branch(syn):
    with pytest.raises(tables.Uncharacterised, match=r"gm/ID = 0.5 /V is reached by no VGS.*VGS = 1.8 V"):
        syn.device("nfet_01v8").vgs_for_gm_id(1.0, 0.5, 0.9, 0.1)


def test_other_device(syn):
    with pytest.raises(tables.Uncharacterised, match="'nokit_fet' is not characterised.*nfet_01v8, pfet_01v8"):
        syn.device("nokit_fet")


def test_unswept_resistor_width(syn):
    with pytest.raises(tables.Uncharacterised, match="width 0.5 um is not swept.*nearest swept: 0.35 um"):
        syn.resistor(0.5)


def test_corner_not_built(syn_root):
    with pytest.raises(tables.Uncharacterised, match="set ss_27 is not built.*nearest characterised set built: tt_27"):
        tables.load("ss", 27, syn_root)


def test_temperature_not_built(syn_root):
    with pytest.raises(tables.Uncharacterised, match="set tt_125 is not built.*tt_27"):
        tables.load("tt", 125, syn_root)


def test_temperature_not_characterised(syn_root):
    with pytest.raises(tables.Uncharacterised, match="temperature 50 C is not characterised; nearest.*: 27 C"):
        tables.load("tt", 50, syn_root)


def test_corner_not_characterised(syn_root):
    with pytest.raises(tables.Uncharacterised, match="corner 'nokit' is not characterised"):
        tables.load("nokit", 27, syn_root)


def damaged_copy(syn_root, tmp_path):
    src = tables.set_dir("tt", 27, syn_root)
    dst = tables.set_dir("tt", 27, tmp_path)
    shutil.copytree(src, dst)
    return dst


def truncate(path):
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])


def garble(path):
    data = bytearray(path.read_bytes())
    rng = np.random.default_rng(7)              # fixed seed
    mid = len(data) // 3
    data[mid:mid + 64] = rng.integers(0, 256, 64, dtype=np.uint8).tobytes()
    path.write_bytes(bytes(data))


@pytest.mark.parametrize("damage,match", [
    ("missing", "missing table file"), ("truncated", "truncated or garbled"), ("garbled", "truncated or garbled"),
])
def test_damaged_device_file(syn_root, tmp_path, damage, match):
    path = damaged_copy(syn_root, tmp_path) / "nfet_01v8.npz"
    {"missing": path.unlink, "truncated": lambda: truncate(path), "garbled": lambda: garble(path)}[damage]()
    with pytest.raises(tables.Uncharacterised, match=f"nfet_01v8.npz: {match}.*rebuild the set"):
        tables.load("tt", 27, tmp_path).device("nfet_01v8")


def test_resistor_file_without_the_card(syn_root, tmp_path):
    folder = damaged_copy(syn_root, tmp_path)
    with np.load(folder / tables.RES_FILE) as npz:
        arr = {k: npz[k] for k in npz.files if k != "tnom_c"}
    np.savez_compressed(folder / tables.RES_FILE, **arr)            # written around the checking writer
    with pytest.raises(tables.Uncharacterised, match="res_xhigh_po.npz: garbled table file: no array tnom_c"):
        tables.load("tt", 27, tmp_path).resistor(0.35)


def test_writer_refuses_a_resistor_without_the_card(tmp_path):
    with pytest.raises(ValueError, match="not written: card_tc has no tnom_c"):
        tables.save_resistor(tmp_path, tables.RES_WIDTHS_UM, [1.0, 1.0, 1.0], [0.0, 0.0, 0.0],
                             {"tc1_per_k": -2.47e-3, "tc2_per_k2": 2.7e-6})
    assert not (tmp_path / tables.RES_FILE).exists()


def test_missing_resistor_file(syn_root, tmp_path):
    (damaged_copy(syn_root, tmp_path) / tables.RES_FILE).unlink()
    with pytest.raises(tables.Uncharacterised, match="res_xhigh_po.npz: missing table file"):
        tables.load("tt", 27, tmp_path)


def test_missing_lvt_file(syn_root, tmp_path):
    (damaged_copy(syn_root, tmp_path) / "pfet_01v8_lvt.npz").unlink()
    with pytest.raises(tables.Uncharacterised, match="pfet_01v8_lvt.npz: missing table file"):
        tables.load("tt", 27, tmp_path)


def test_lvt_file_on_the_whole_grid_refused(syn_root, tmp_path):
    """An lvt file swept at all eleven L (its manifest says eight) is garbled, not read."""
    folder = damaged_copy(syn_root, tmp_path)
    np.savez_compressed(folder / "pfet_01v8_lvt.npz", **synthetic_device(-1, "pfet_01v8"))
    with pytest.raises(tables.Uncharacterised, match="pfet_01v8_lvt.npz: garbled table file: axis l_um"):
        tables.load("tt", 27, tmp_path).device("pfet_01v8_lvt")


def test_not_numbers_in_a_table(syn_root, tmp_path):
    folder = damaged_copy(syn_root, tmp_path)
    arr = synthetic_device(1)
    arr["gds_s"] = np.array(arr["gds_s"])
    arr["gds_s"][3, 2, 1, 0] = np.nan
    np.savez_compressed(folder / "nfet_01v8.npz", **arr)          # written around the checking writer
    with pytest.raises(tables.Uncharacterised, match="gds_s has 1 values that are not numbers"):
        tables.load("tt", 27, tmp_path).device("nfet_01v8")


def test_writer_refuses_a_signed_capacitance(tmp_path):
    """ngspice prints cgs negative; the format keeps it positive, and the writer refuses the raw sign."""
    arr = synthetic_device(1)
    arr["cgs_f"] = -arr["cgs_f"]
    with pytest.raises(ValueError, match="not written: .*cgs_f is negative"):
        tables.save_device(tmp_path, "nfet_01v8", arr)
    assert not (tmp_path / "nfet_01v8.npz").exists()


def test_noise_getter_refuses_a_file_without_noise(syn_root, tmp_path):
    folder = damaged_copy(syn_root, tmp_path)
    arr = {k: v for k, v in synthetic_device(1).items() if k not in tables.NOISE_KEYS}
    tables.save_device(folder, "nfet_01v8", arr)
    dev = tables.load("tt", 27, tmp_path).device("nfet_01v8")
    dev.at(1.0, 0.5, 0.9, 0.1)
    with pytest.raises(tables.Uncharacterised, match="no noise array noise_f_hz"):
        dev.noise(1.0)


@pytest.mark.parametrize("damage,match", [
    ("missing", "missing manifest"), ("truncated", "garbled manifest"), ("garbled", "garbled manifest"),
])
def test_damaged_manifest(syn_root, tmp_path, damage, match):
    path = damaged_copy(syn_root, tmp_path) / "manifest.json"
    if damage == "missing":
        path.unlink()
    elif damage == "truncated":
        truncate(path)
    else:
        path.write_bytes(b"\x89\xff garbage \x00")
    with pytest.raises(tables.Uncharacterised, match=f"manifest.json: {match}.*rebuild the set"):
        tables.load("tt", 27, tmp_path)


def test_manifest_of_two_devices_refused(syn_root, tmp_path):
    """A set of the format before the lvt pfet (one L list for two devices) is rebuilt, never read."""
    path = damaged_copy(syn_root, tmp_path) / "manifest.json"
    man = json.loads(path.read_text())
    man["request"].update({"format": 1, "l_um": list(tables.L_GRID_UM), "devices": ["nfet_01v8", "pfet_01v8"]})
    path.write_text(json.dumps(man))
    with pytest.raises(tables.Uncharacterised, match=r"another request \(differs in devices, format, l_um\)"):
        tables.load("tt", 27, tmp_path)


def test_manifest_of_another_request(syn_root, tmp_path):
    path = damaged_copy(syn_root, tmp_path) / "manifest.json"
    man = json.loads(path.read_text())
    man["request"]["vsb_v"] = [0.0, 0.2, 0.4, 0.6]              # the old, coarse VSB grid (DR11)
    path.write_text(json.dumps(man))
    with pytest.raises(tables.Uncharacterised, match="another request \\(differs in vsb_v\\).*rebuild the set "
                                                     "with `tensyn tables`"):
        tables.load("tt", 27, tmp_path)


# --- the real tt 27 C set against direct ngspice operating points (DR11) -------------------------------------

# (L um, VGS, VDS, VSB) off the VGS grid and, but for one, off the VSB grid between 0.05 and 0.3 V, in weak and
# moderate inversion where log interpolation matters; for the pfet the same columns are VSG, VSD, VBS.
DIRECT = {
    "nfet_01v8": [(1.0, 0.455, 0.9, 0.075), (0.15, 0.405, 0.6, 0.15), (0.5, 0.525, 1.2, 0.25),
                  (4.0, 0.505, 0.9, 0.125), (2.0, 0.615, 0.45, 0.075), (0.35, 0.365, 0.9, 0.275),
                  (1.0, 0.555, 0.625, 0.175), (0.18, 0.485, 0.9, 0.0)],
    "pfet_01v8": [(1.0, 0.805, 0.9, 0.075), (0.15, 0.655, 0.6, 0.15), (0.5, 0.745, 1.2, 0.25),
                  (4.0, 0.905, 0.9, 0.125), (2.0, 0.965, 0.45, 0.075), (0.35, 0.615, 0.9, 0.275),
                  (1.0, 0.875, 0.625, 0.175), (0.18, 0.715, 0.9, 0.0)],
}
LIMIT_REL = 0.02


def direct_op(device, points, folder):
    """One 2 um finger of each point in one deck (tt, 27 C): id, gm, gds of each, as magnitudes."""
    model = tables.MODEL_OF[device]
    sign = 1 if device == "nfet_01v8" else -1
    lines = [f"{device}: one 2 um finger at {len(points)} operating points, against the tables",
             "* --- Include ---", *ngspice.header("tt", 27), "* --- Force ---"]
    for i, (_, vgs, vds, vsb) in enumerate(points):
        lines += [f"vg{i} g{i} 0 {sign * vgs:.6f}", f"vd{i} d{i} 0 {sign * vds:.6f}", f"vb{i} b{i} 0 {-sign * vsb:.6f}"]
    lines.append("* --- DUT ---")
    for i, (l_um, *_) in enumerate(points):
        lines.append(f"xm{i} d{i} g{i} 0 b{i} {model} L={l_um:g} W={tables.FINGER_W_UM:g} nf=1")
    lines += ["* --- Control ---", ".control", "op"]
    names = []
    for i in range(len(points)):
        for q in ("id", "gm", "gds"):
            lines += [f"let {q}{i} = abs(@m.xm{i}.m{model}[{q}])", f'echo "{q}{i} = $&{q}{i}"']
            names.append(f"{q}{i}")
    lines += [".endc", ".end", ""]
    return ngspice.run("\n".join(lines), folder, names)


@pytest.fixture(scope="module")
def real():
    """The real tt 27 C set, built by the sweep if it is not there; a missing sweep is a failure, not a skip."""
    from tensyn import sweep
    sweep.ensure_set("tt", 27, REAL_ROOT, runs=RUNS / "sweep")
    return tables.load("tt", 27, REAL_ROOT)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_off_grid_against_ngspice(real, device):
    points = DIRECT[device]
    sim = direct_op(device, points, RUNS / f"direct_{device}")
    arr = np.array(points)
    got = real.device(device).at(arr[:, 0], arr[:, 1], arr[:, 2], arr[:, 3])
    worst = (0.0, "")
    for i, p in enumerate(points):
        for q, key in (("id", "id_a"), ("gm", "gm_s"), ("gds", "gds_s")):
            err = float(got[key][i]) / sim[f"{q}{i}"] - 1
            print(f"{device} L={p[0]:g} VGS={p[1]:g} VDS={p[2]:g} VSB={p[3]:g} {q}: table {float(got[key][i]):.5e} "
                  f"ngspice {sim[f'{q}{i}']:.5e} error_pct = {100 * err:.3f}")
            if abs(err) > abs(worst[0]):
                worst = (err, f"{q} at {p}")
    print(f"{device} largest error_pct = {100 * worst[0]:.3f} ({worst[1]})")
    assert abs(worst[0]) <= LIMIT_REL, f"{device}: {100 * worst[0]:.2f}% on {worst[1]}"


def test_real_lvt_lookup_and_refusal(real):
    dev = real.device("pfet_01v8_lvt")
    got = dev.at(0.35, 0.6, 0.9, 0.0)
    assert float(got["id_a"]) > 0 and float(got["gm_id"]) > 0
    with pytest.raises(tables.Uncharacterised, match="L = 0.25 um is not characterised.*nearest characterised "
                                                     "L = 0.35 um"):
        dev.at(0.25, 0.6, 0.9, 0.0)


def test_lvt_threshold_below_the_standard_pfet(real):
    """A check of the model name: at L = 2 um, tt 27 C, VSD 0.9 V, VBS 0, |vth| of the lvt pfet is the lower."""
    lvt = float(real.device("pfet_01v8_lvt").at(2.0, 0.6, 0.9, 0.0)["vth_v"])
    std = float(real.device("pfet_01v8").at(2.0, 0.6, 0.9, 0.0)["vth_v"])
    print(f"pfet_01v8_lvt_vth_v = {lvt:.4f}\npfet_01v8_vth_v = {std:.4f}")
    assert 0.2 < lvt < std - 0.05


def test_lvt_negative_vth_at_fs_125(tmp_path):
    """At fs 125 C the kit's lvt pfet has vth below 0 (n-type sense) at L 0.35 um: the table keeps the sign, and
    matches a direct operating point within 1 mV (the fs 125 C set is built by the sweep when absent)."""
    from tensyn import sweep
    sweep.ensure_set("fs", 125, REAL_ROOT, runs=RUNS / "sweep")
    dev = tables.load("fs", 125, REAL_ROOT).device("pfet_01v8_lvt")
    got = float(dev.at(0.35, 0.6, 0.9, 0.0)["vth_v"])
    model = tables.MODEL_OF["pfet_01v8_lvt"]
    deck = "\n".join(["pfet_01v8_lvt vth at fs 125 C", "* Include", *ngspice.header("fs", 125),
                      "* Force", "vg g 0 -0.6", "vd d 0 -0.9", "vb b 0 0",
                      "* DUT", f"x1 d g 0 b {model} l=0.35 w={tables.FINGER_W_UM:g} nf=1",
                      "* Control", ".control", "op", f"let v = @m.x1.m{model}[vth]", 'echo "vth_v = $&v"',
                      ".endc", ".end", ""])
    sim = ngspice.run(deck, RUNS / "lvt_vth_fs125", ["vth_v"])["vth_v"]
    print(f"table_vth_v = {got:.5f}\nngspice_vth_v = {sim:.5f}")
    assert got < -0.05 and got == pytest.approx(sim, abs=1e-3)


# --- the noise fit at a gm/ID (thermal factor g, flicker K and alpha) -----------------------------------------

def test_noise_fit_between_two_points_by_hand(real):
    """Half-way in gm/ID between the sub-grid's 3rd and 4th points of the nfet at L = 0.5 um: g is their mean,
    K their geometric mean. The pfet at L = 2 um a quarter of the way, so a swapped weight reads another g."""
    nz = real.device("nfet_01v8").noise(0.5)
    x = 0.5 * (nz["gm_id"][2] + nz["gm_id"][3])
    got = real.device("nfet_01v8").noise_fit(0.5, x)
    assert got["thermal_g"] == pytest.approx(0.5 * (nz["thermal_g"][2] + nz["thermal_g"][3]), rel=1e-9)
    assert got["flicker_k"] == pytest.approx(np.sqrt(nz["flicker_k"][2] * nz["flicker_k"][3]), rel=1e-9, abs=0)
    pz = real.device("pfet_01v8").noise(2.0)
    x = 0.75 * pz["gm_id"][4] + 0.25 * pz["gm_id"][5]
    got = real.device("pfet_01v8").noise_fit(2.0, x)
    assert got["thermal_g"] == pytest.approx(0.75 * pz["thermal_g"][4] + 0.25 * pz["thermal_g"][5], rel=1e-9)
    assert pz["thermal_g"][4] != pytest.approx(pz["thermal_g"][5], rel=0.01)


def test_noise_fit_just_past_each_end(real):
    dev = real.device("nfet_01v8")
    nz = dev.noise(0.5)
    top, low = nz["gm_id"][0], nz["gm_id"][-1]
    assert dev.noise_fit(0.5, top)["thermal_g"] == pytest.approx(nz["thermal_g"][0], rel=1e-9)
    assert dev.noise_fit(0.5, low)["thermal_g"] == pytest.approx(nz["thermal_g"][-1], rel=1e-9)
    with pytest.raises(tables.Uncharacterised, match="outside the noise sub-grid.*nearest characterised gm/ID"):
        dev.noise_fit(0.5, top * 1.0001)
    with pytest.raises(tables.Uncharacterised, match="outside the noise sub-grid"):
        dev.noise_fit(0.5, low * 0.9999)


def test_noise_branch_drops_a_point_that_does_not_fall(syn):
    """At L 1.5 um the second point repeats the first gm/ID: the branch keeps the first (the lowest VGS, as
    vgs_for_gm_id answers) and reads on to the third. At L 3 um gm/ID rises: no branch, refused."""
    dev = syn.device("nfet_01v8")
    nz, br = dev.noise(1.5), dev.noise_branch(1.5)
    assert br["vgs_v"] == pytest.approx(nz["vgs_v"][[0, 2, 3]]) and br["id_a"] == pytest.approx(nz["id_a"][[0, 2, 3]])
    x = 0.5 * (nz["gm_id"][0] + nz["gm_id"][2])
    assert dev.noise_fit(1.5, x)["thermal_g"] == pytest.approx(0.5 * (nz["thermal_g"][0] + nz["thermal_g"][2]))
    with pytest.raises(tables.Uncharacterised, match="L = 3 um, VDS = 0.9 V, VSB = 0 V: the noise sub-grid's "
                                                     "gm/ID does not fall"):
        dev.noise_fit(3.0, 12.0)


L_SYN = 1.0                 # the synthetic sub-grid at L 1 um falls at every bias
VDS_IN, VSB_IN = 0.7, 0.25  # a third of the way from VDS 0.6 to 0.9 V, a quarter from VSB 0.2 to 0.4 V


def corner_fit(stored, l, j, b, x, id_a=None):
    """One sub-grid bias read by hand: g and alpha linear in gm/ID, K log-linear in gm/ID or log-log in ID."""
    at = (l, j, b)
    g = stored["noise_gm_s"][at] / stored["noise_id_a"][at]
    log_k = np.log(stored["flicker_k"][at])
    out = {"thermal_g": np.interp(-x, -g, stored["thermal_g"][at]),
           "flicker_alpha": np.interp(-x, -g, stored["flicker_alpha"][at]), "log_k": np.interp(-x, -g, log_k)}
    if id_a is not None:
        out["log_k"] = np.interp(np.log(id_a), np.log(stored["noise_id_a"][at]), log_k)
    return out


def bilinear_fit(stored, x, id_a, u, t):
    """The four biases around (VDS_IN, VSB_IN) blended with weight u along VDS and t along VSB."""
    weights = {(1, 1): (1 - u) * (1 - t), (2, 1): u * (1 - t), (1, 2): (1 - u) * t, (2, 2): u * t}
    parts = [(w, corner_fit(stored, L1, j, b, x, id_a)) for (j, b), w in weights.items()]
    out = {k: sum(w * p[k] for w, p in parts) for k in ("thermal_g", "flicker_alpha", "log_k")}
    out["flicker_k"] = np.exp(out.pop("log_k"))
    return out


def test_noise_fit_bilinear_by_hand(syn, stored):
    """gm/ID 14 /V and 3 uA a finger at VDS 0.7 V, VSB 0.25 V: each of the four sub-grid biases around it read on
    its own branch, then blended (u = 1/3 along VDS, t = 1/4 along VSB). Swapped weights read another number
    in each of g, alpha and K."""
    dev = syn.device("nfet_01v8")
    assert stored["l_um"][L1] == L_SYN and tuple(stored["noise_vds_v"][1:3]) == (0.6, 0.9)
    want = bilinear_fit(stored, 14.0, 3e-6, 1 / 3, 1 / 4)
    got = dev.noise_fit(L_SYN, 14.0, 3e-6, vds=VDS_IN, vsb=VSB_IN)
    for key in ("thermal_g", "flicker_alpha", "flicker_k"):
        assert got[key] == pytest.approx(want[key], rel=1e-9, abs=0), key
    swapped = bilinear_fit(stored, 14.0, 3e-6, 1 / 4, 1 / 3)
    for key in ("thermal_g", "flicker_alpha", "flicker_k"):
        assert got[key] != pytest.approx(swapped[key], rel=1e-3, abs=0), key
    no_id = dev.noise_fit(L_SYN, 14.0, vds=VDS_IN, vsb=VSB_IN)
    assert no_id["flicker_k"] == pytest.approx(bilinear_fit(stored, 14.0, None, 1 / 3, 1 / 4)["flicker_k"], rel=1e-9,
                                               abs=0)


def test_noise_fit_arrays_each_at_its_own_bias(syn):
    dev = syn.device("nfet_01v8")
    x, vds, vsb = np.array([14.0, 13.0, 12.5]), np.array([0.7, 0.45, 1.0]), np.array([0.25, 0.1, 0.3])
    got = dev.noise_fit(L_SYN, x, None, vds, vsb)
    for n in range(3):
        one = dev.noise_fit(L_SYN, x[n], vds=vds[n], vsb=vsb[n])
        assert isinstance(one["thermal_g"], float)
        assert got["thermal_g"][n] == pytest.approx(one["thermal_g"], rel=1e-12)


def test_noise_fit_held_at_the_ends_of_the_bias_axes(syn):
    """A VDS or VSB past the sub-grid's axes reads the axis's end: not refused, not extrapolated."""
    dev = syn.device("nfet_01v8")
    for (vds, vsb), (end_vds, end_vsb) in {(1.6, 0.7): (1.2, 0.4), (0.1, -0.1): (0.3, 0.0), (1.5, 0.25): (1.2, 0.25),
                                           (0.7, 0.55): (0.7, 0.4)}.items():
        assert dev.noise_fit(L_SYN, 13.0, 2e-6, vds=vds, vsb=vsb) == dev.noise_fit(L_SYN, 13.0, 2e-6, vds=end_vds,
                                                                                 vsb=end_vsb)
    top = dev.noise(L_SYN, 1.2, 0.4)
    x = 0.5 * (top["gm_id"][1] + top["gm_id"][2])
    assert dev.noise_fit(L_SYN, x, vds=1.8, vsb=0.75)["thermal_g"] == pytest.approx(
        0.5 * (top["thermal_g"][1] + top["thermal_g"][2]), rel=1e-9)


def test_noise_fit_just_outside_a_weighted_branch_refused(syn):
    """At VDS 0.7 V, VSB 0.25 V the lowest branch top of the four biases is that of VDS 0.6 V, VSB 0.2 V: just
    above it is refused, naming that bias. On the bias VDS 0.9 V, VSB 0.4 V the same gm/ID is read, as the
    other three carry no weight there."""
    dev = syn.device("nfet_01v8")
    top = float(dev.noise_branch(L_SYN, 0.6, 0.2)["gm_id"][0])
    assert dev.noise_fit(L_SYN, top, vds=VDS_IN, vsb=VSB_IN)["gm_id"] == top
    with pytest.raises(tables.Uncharacterised, match=r"L = 1 um, VDS = 0.6 V, VSB = 0.2 V: gm/ID = .* is outside "
                                                     r"the noise sub-grid .*nearest characterised gm/ID"):
        dev.noise_fit(L_SYN, top * (1 + 1e-9), vds=VDS_IN, vsb=VSB_IN)
    assert dev.noise_fit(L_SYN, top * 1.01, vds=0.9, vsb=0.4)["thermal_g"] > 0
    least = max(float(dev.noise_branch(L_SYN, vds, vsb)["id_a"][0]) for vds in (0.6, 0.9) for vsb in (0.2, 0.4))
    assert dev.noise_fit(L_SYN, 13.0, least, vds=VDS_IN, vsb=VSB_IN)["flicker_k"] > 0
    with pytest.raises(tables.Uncharacterised, match=r"ID = .* A a finger is outside the noise sub-grid"):
        dev.noise_fit(L_SYN, 13.0, least * (1 - 1e-9), vds=VDS_IN, vsb=VSB_IN)


def test_noise_fit_inside_mask_holds_the_points_outside(syn):
    """inside=True flags instead of refusing: a point above the branch reads the branch's top, one under its
    least current reads its least current."""
    dev = syn.device("nfet_01v8")
    br = dev.noise_branch(L_SYN, 0.9, 0.2)
    top, least = float(br["gm_id"][0]), float(br["id_a"][0])
    fit, inside = dev.noise_fit(L_SYN, [13.0, top * 1.1, 13.0], [2e-6, 2e-6, least / 2], 0.9, 0.2, inside=True)
    assert inside.tolist() == [True, False, False]
    assert fit["thermal_g"][1] == pytest.approx(dev.noise_fit(L_SYN, top, vds=0.9, vsb=0.2)["thermal_g"], rel=1e-12)
    assert fit["flicker_k"][2] == pytest.approx(dev.noise_fit(L_SYN, 13.0, least, 0.9, 0.2)["flicker_k"], rel=1e-12,
                                                abs=0)
    one, ok = dev.noise_fit(L_SYN, 13.0, 2e-6, 0.9, 0.2, inside=True)
    assert ok is True and isinstance(one["flicker_k"], float)


@pytest.mark.parametrize("key,shape_of,match", [
    ("thermal_g", lambda a: a.transpose(0, 2, 1, 3), r"thermal_g has shape \(11, 3, 4, 4\), not \(11, 4, 3, 4\)"),
    ("noise_sid_a2hz", lambda a: a[..., :3], r"noise_sid_a2hz has shape .*, not \(11, 4, 3, 4, 4\)"),
    ("noise_id_a", lambda a: a[:, :, 0], r"noise_id_a has shape \(11, 4, 4\)"),
    ("noise_vsb_v", lambda a: a[::-1], "noise_vsb_v is not a rising axis"),
    ("noise_vgs_v", lambda a: a[:, :3], r"noise_vgs_v has shape \(11, 3, 3, 4\), not \(11, 4, 3, 'nN'\)"),
    ("flicker_k", lambda a: np.where(a == a.max(), np.inf, a), "flicker_k has values that are not numbers"),
    ("noise_vsb_v", None, "no noise array noise_vsb_v"),
])
def test_garbled_noise_arrays_refused(syn_root, tmp_path, key, shape_of, match):
    """A noise array of a garbled shape, with a value that is not a number, or missing fails the reader (on the
    first noise lookup) and the writer."""
    folder = damaged_copy(syn_root, tmp_path)
    arr = synthetic_device(1)
    if shape_of is None:
        del arr[key]
    else:
        arr[key] = shape_of(np.array(arr[key]))
    np.savez_compressed(folder / "nfet_01v8.npz", **arr)          # written around the checking writer
    dev = tables.load("tt", 27, tmp_path).device("nfet_01v8")
    with pytest.raises(tables.Uncharacterised, match=match):
        dev.noise_fit(L_SYN, 13.0)
    with pytest.raises(ValueError, match="not written: .*" + match):
        tables.save_device(tmp_path / "w", "nfet_01v8", arr)


PFET_REACH = pytest.mark.xfail(strict=True, raises=AssertionError,
                               reason="listed miss tensyn:pfet_noise_reach: the pfet_01v8 sub-grid tops out 10 to 44% "
                                      "under the DC tables' greatest gm/ID")


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8_lvt", pytest.param("pfet_01v8", marks=PFET_REACH)])
def test_noise_sub_grid_reaches_the_dc_peak(real, device):
    """At every L and sub-grid bias the noise branch's greatest gm/ID is within 2% of the greatest on the DC
    tables' branch at the same L, VDS and VSB (VSB 0.4 V read between the DC axis's 0.3 and 0.45 V, as at() reads
    it), so the noise fit refuses no weak-inversion point that the DC lookup sizes.

    pfet_01v8 misses it (an expected failure): its DC peak lies under 0.2 nA a finger (under 6 pA from L 0.25 um
    up), where the drain noise at 10 MHz is that of the drain and body resistances, rising with frequency, which
    the fit S = (8/3) k T g gm + K / f^alpha cannot follow: points that deep fail the fit's own check
    (test_sweep)."""
    dev = real.device(device)
    short = []
    for l_um in dev.l_um:
        for vds in dev.noise_vds_v:
            for vsb in dev.noise_vsb_v:
                top = float(dev.noise_branch(l_um, vds, vsb)["gm_id"][0])
                peak = float(np.max(dev.gm_id_curve(l_um, vds, vsb)))
                short += [(float(l_um), float(vds), float(vsb), round(top, 3), round(peak, 3))] * (top < 0.98 * peak)
    assert not short, f"{device}: (L, VDS, VSB, noise gm/ID, DC gm/ID) short of 98%: {short}"
