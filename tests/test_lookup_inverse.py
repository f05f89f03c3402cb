"""The inverse lookups: VGS for a drain current (`vgs_for_id`) and the noise fit at a gm/ID and a current.

vgs_for_id is checked by hand on the synthetic set of tests/test_tables.py (its ID rises with VGS everywhere):
log ID is linear in VGS between two nodes and bilinear in VDS and VSB, as `at()` takes it, so the answer is a
node or a fraction of the 10 mV step, and `at()` at the answer gives back the current. The noise fit is
checked on the real tt 27 C and tt -40 C sets (built under build/tables, by the sweep if missing).
"""
from pathlib import Path

import numpy as np
import pytest

from tensyn import tables
from test_tables import write_synthetic

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/tests/lookup_inverse"
REAL_ROOT = ROOT / "build/tables"
L1 = 6                     # L = 1 um on the grid
STEP_V = 0.01              # the VGS step of the tables


@pytest.fixture(scope="module")
def syn_root(tmp_path_factory):
    root = tmp_path_factory.mktemp("tables_inverse")
    write_synthetic(root)
    return root


@pytest.fixture(scope="module")
def nfet(syn_root):
    return tables.load("tt", 27, syn_root).device("nfet_01v8")


@pytest.fixture(scope="module")
def stored(syn_root):
    """The stored float32 node values of the synthetic nfet, for the hand arithmetic."""
    with np.load(tables.set_dir("tt", 27, syn_root) / "nfet_01v8.npz") as npz:
        return {k: npz[k].astype(float) for k in npz.files}


def log_id_bilinear(stored, l, b0, t, d0, u):
    """log ID along every VGS node at (VSB node b0 + t, VDS node d0 + u), by hand."""
    ln = np.log(stored["id_a"][l])
    return ((1 - t) * ((1 - u) * ln[b0, d0] + u * ln[b0, d0 + 1])
            + t * ((1 - u) * ln[b0 + 1, d0] + u * ln[b0 + 1, d0 + 1]))


# --- vgs_for_id by hand ------------------------------------------------------------------------------------

def test_vgs_for_id_at_a_node(nfet, stored):
    """The stored ID at VGS 0.50 V (VDS 0.6, VSB 0.1 nodes) gives back VGS = 0.50 V."""
    i_d = stored["id_a"][L1, 2, 11, 50]
    vgs = float(nfet.vgs_for_id(1.0, i_d, 0.6, 0.1))
    assert vgs == pytest.approx(0.50, abs=1e-12)
    assert float(nfet.at(1.0, vgs, 0.6, 0.1)["id_a"]) == pytest.approx(i_d, rel=1e-9)


@pytest.mark.parametrize("w", [0.25, 0.7])
def test_vgs_for_id_between_two_nodes(nfet, stored, w):
    """ID = I(0.50)^(1-w) I(0.51)^w at the VDS 0.6, VSB 0.1 nodes: VGS = 0.50 + w * 10 mV."""
    i0, i1 = stored["id_a"][L1, 2, 11, 50], stored["id_a"][L1, 2, 11, 51]
    i_d = i0 ** (1 - w) * i1 ** w
    vgs = float(nfet.vgs_for_id(1.0, i_d, 0.6, 0.1))
    assert vgs == pytest.approx(0.50 + w * STEP_V, abs=1e-12)
    assert float(nfet.at(1.0, vgs, 0.6, 0.1)["id_a"]) == pytest.approx(i_d, rel=1e-9)


def test_vgs_for_id_between_vds_and_vsb_nodes(nfet, stored):
    """VDS 0.61 (u = 0.2 between 0.60 and 0.65), VSB 0.16 (t = 0.6 between 0.1 and 0.2), ID 30 % of the way
    (in log) from the VGS 0.50 node to the 0.51 one on that bilinear curve: VGS = 0.503 V."""
    c = log_id_bilinear(stored, L1, 2, 0.6, 11, 0.2)
    i_d = float(np.exp(0.7 * c[50] + 0.3 * c[51]))
    vgs = float(nfet.vgs_for_id(1.0, i_d, 0.61, 0.16))
    assert vgs == pytest.approx(0.503, abs=1e-12)
    assert float(nfet.at(1.0, vgs, 0.61, 0.16)["id_a"]) == pytest.approx(i_d, rel=1e-9)
    # the nodes' own current gives another VGS: the bilinear weights are read
    assert float(nfet.vgs_for_id(1.0, i_d, 0.6, 0.1)) != pytest.approx(0.503, abs=1e-4)


def test_vgs_for_id_ends_of_the_branch(nfet):
    """The current at VGS 1.8 V and at 0 V are answered; 1 ppm past either is reached by no VGS."""
    top = float(nfet.at(1.0, 1.8, 0.9, 0.1)["id_a"])
    least = float(nfet.at(1.0, 0.0, 0.9, 0.1)["id_a"])
    assert float(nfet.vgs_for_id(1.0, top, 0.9, 0.1)) == pytest.approx(1.8, abs=1e-9)
    assert float(nfet.vgs_for_id(1.0, least, 0.9, 0.1)) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(tables.Uncharacterised, match=r"reached by no VGS on the swept axis.*nearest characterised"):
        nfet.vgs_for_id(1.0, top * (1 + 1e-6), 0.9, 0.1)
    with pytest.raises(tables.Uncharacterised, match=r"reached by no VGS on the swept axis.*nearest characterised"):
        nfet.vgs_for_id(1.0, least * (1 - 1e-6), 0.9, 0.1)


def test_vgs_for_id_pfet_names_its_magnitudes(syn_root):
    pfet = tables.load("tt", 27, syn_root).device("pfet_01v8")
    top = float(pfet.at(1.0, 1.8, 0.9, 0.1)["id_a"])
    with pytest.raises(tables.Uncharacterised, match=r"VSD = 0.9 V, VBS = 0.1 V: .*reached by no VSG"):
        pfet.vgs_for_id(1.0, top * (1 + 1e-6), 0.9, 0.1)


@pytest.mark.parametrize("i_d", [0.0, -1e-6, float("nan")])
def test_vgs_for_id_refuses_a_current_that_is_not_positive(nfet, i_d):
    with pytest.raises(tables.Uncharacterised, match="is not a positive number"):
        nfet.vgs_for_id(1.0, i_d, 0.9, 0.1)


def test_vgs_for_id_nan_among_good_currents(nfet, stored):
    with pytest.raises(tables.Uncharacterised, match="ID = nan A is not a positive number"):
        nfet.vgs_for_id(1.0, [stored["id_a"][L1, 2, 11, 50], float("nan")], 0.6, 0.1)


def test_vgs_for_id_refuses_an_l_off_the_grid(nfet, stored):
    with pytest.raises(tables.Uncharacterised, match=r"L = 0.2 um is off the L grid"):
        nfet.vgs_for_id(0.2, stored["id_a"][L1, 2, 11, 50], 0.6, 0.1)


def test_vgs_for_id_each_point_its_own_vds(nfet, stored):
    """Two points at unequal VDS (0.3 and 1.2 V nodes, VSB 0.1 and 0.45 nodes) in one call: the first at the
    VGS 0.40 node, the second half-way (in log) from 0.60 to 0.61 V. Each gets its own answer, and swapping the
    two points swaps the answers."""
    a = stored["id_a"][L1, 2, 5, 40]
    b = float(np.sqrt(stored["id_a"][L1, 5, 23, 60] * stored["id_a"][L1, 5, 23, 61]))
    ids, vds, vsb = np.array([a, b]), np.array([0.3, 1.2]), np.array([0.1, 0.45])
    got = nfet.vgs_for_id(1.0, ids, vds, vsb)
    assert got == pytest.approx([0.40, 0.605], abs=1e-12)
    swapped = nfet.vgs_for_id(1.0, ids[::-1], vds[::-1], vsb[::-1])
    assert swapped == pytest.approx([0.605, 0.40], abs=1e-12)
    back = nfet.at(1.0, got, vds, vsb)["id_a"]
    assert back == pytest.approx(ids, rel=1e-9)


def test_vgs_for_id_one_current_at_two_vds(nfet, stored):
    """One current at VDS 0.3 and 1.2 V (VSB 0.1): two answers, each the one-point call's, in either order."""
    i_d = stored["id_a"][L1, 2, 11, 50]
    one = [float(nfet.vgs_for_id(1.0, i_d, v, 0.1)) for v in (0.3, 1.2)]
    assert abs(one[0] - one[1]) > 0.02             # the synthetic ID moves about 35 mV of VGS between the two
    got = nfet.vgs_for_id(1.0, [i_d, i_d], [0.3, 1.2], 0.1)
    back = nfet.vgs_for_id(1.0, [i_d, i_d], [1.2, 0.3], 0.1)
    assert got == pytest.approx(one, abs=1e-12)
    assert back == pytest.approx(one[::-1], abs=1e-12)


# --- the noise fit at a current and on the falling branch (real sets) ----------------------------------------

def real_set(corner, temp_c):
    """A real set, built by the sweep if it is not there; a missing sweep is a failure, not a skip."""
    from tensyn import sweep
    sweep.ensure_set(corner, temp_c, REAL_ROOT, runs=RUNS / "sweep")
    return tables.load(corner, temp_c, REAL_ROOT)


@pytest.fixture(scope="module")
def real_tt27():
    return real_set("tt", 27)


@pytest.fixture(scope="module")
def real_tt_m40():
    return real_set("tt", -40)


@pytest.mark.parametrize("k", [2, 3])
def test_flicker_k_half_way_in_log_current(real_tt27, k):
    """nfet, L 0.5 um: at the geometric mean of two neighbouring sub-grid currents, K is the geometric mean of
    their K (log-log in ID), whatever gm/ID is asked."""
    dev = real_tt27.device("nfet_01v8")
    nz = dev.noise_branch(0.5)
    ids, ks = nz["id_a"], nz["flicker_k"]
    i_d = float(np.sqrt(ids[k] * ids[k + 1]))
    got = dev.noise_fit(0.5, float(nz["gm_id"][k]), i_d)
    assert got["flicker_k"] == pytest.approx(np.sqrt(ks[k] * ks[k + 1]), rel=1e-9, abs=0)
    assert ks[k + 1] / ks[k] > 2               # the two K differ: a wrong point would read another number


def test_flicker_k_at_the_ends_of_the_currents(real_tt27):
    """nfet, L 0.5 um: the sub-grid's least and greatest currents are answered; 1 ppm past either is refused."""
    dev = real_tt27.device("nfet_01v8")
    nz = dev.noise_branch(0.5)
    ids, ks, g = nz["id_a"], nz["flicker_k"], float(nz["gm_id"][3])
    assert dev.noise_fit(0.5, g, float(ids[0]))["flicker_k"] == pytest.approx(ks[0], rel=1e-9, abs=0)
    assert dev.noise_fit(0.5, g, float(ids[-1]))["flicker_k"] == pytest.approx(ks[-1], rel=1e-9, abs=0)
    with pytest.raises(tables.Uncharacterised, match=r"ID = .* A a finger is outside the noise sub-grid.*nearest"):
        dev.noise_fit(0.5, g, float(ids[0]) * (1 - 1e-6))
    with pytest.raises(tables.Uncharacterised, match=r"ID = .* A a finger is outside the noise sub-grid.*nearest"):
        dev.noise_fit(0.5, g, float(ids[-1]) * (1 + 1e-6))


# tt -40 C pfet at L 1.5 um, VSD 0.9 V, VBS 0, read on this machine's set: the sub-grid's gm/ID falls, rises
# again over three points near 21 /V (the card's bump), then falls on.
PFET_M40_GM_ID = [34.15, 25.04, 22.25, 21.05, 20.87, 21.35, 21.89, 20.98, 17.93, 14.22, 11.14, 8.91, 6.2, 4.7, 3.77]
BUMP = [5, 6, 7]


def test_falling_branch_drops_the_bump(real_tt_m40):
    dev = real_tt_m40.device("pfet_01v8")
    nz = dev.noise(1.5)
    assert np.round(nz["gm_id"], 2).tolist() == PFET_M40_GM_ID
    br = dev.noise_branch(1.5)
    keep = [k for k in range(len(PFET_M40_GM_ID)) if k not in BUMP]
    assert np.round(br["gm_id"], 2).tolist() == [PFET_M40_GM_ID[k] for k in keep]
    assert br["id_a"] == pytest.approx(nz["id_a"][keep], rel=0)


def test_noise_fit_above_the_branch_is_refused(real_tt_m40):
    dev = real_tt_m40.device("pfet_01v8")
    top = float(dev.noise_branch(1.5)["gm_id"][0])                      # 34.15 /V
    assert dev.noise_fit(1.5, top)["gm_id"] == top
    refusal = r"outside the noise sub-grid \(3.76.* to 34.15.* /V\); nearest characterised gm/ID = 34.15"
    for x in (top * (1 + 1e-6), 34.2):
        with pytest.raises(tables.Uncharacterised, match=refusal):
            dev.noise_fit(1.5, x)


def test_noise_fit_across_the_bump(real_tt_m40):
    """gm/ID 19 /V lies between 20.87 and 17.93 on the falling branch (and between 20.98 and 17.93 past the
    bump): thermal_g is read linear between the branch's neighbours, not from the bump's last point."""
    dev = real_tt_m40.device("pfet_01v8")
    nz = dev.noise(1.5)
    g, th, ks = nz["gm_id"], nz["thermal_g"], nz["flicker_k"]
    x = 19.0
    w = (g[4] - x) / (g[4] - g[8])
    got = dev.noise_fit(1.5, x)
    assert got["thermal_g"] == pytest.approx((1 - w) * th[4] + w * th[8], rel=1e-9)
    assert got["flicker_k"] == pytest.approx(np.exp((1 - w) * np.log(ks[4]) + w * np.log(ks[8])), rel=1e-9, abs=0)
    w_bump = (g[7] - x) / (g[7] - g[8])
    assert got["thermal_g"] != pytest.approx((1 - w_bump) * th[7] + w_bump * th[8], rel=0.01)


def test_flicker_at_a_current_in_the_bump(real_tt_m40):
    """A current between the bump's points is read log-log between the branch's neighbours (the sub-grid's fifth
    and ninth points), not the bump's own K."""
    dev = real_tt_m40.device("pfet_01v8")
    nz = dev.noise(1.5)
    ids, ks = nz["id_a"], nz["flicker_k"]
    i_d = float(ids[6])
    w = np.log(i_d / ids[4]) / np.log(ids[8] / ids[4])
    got = dev.noise_fit(1.5, 19.0, i_d)["flicker_k"]
    assert got == pytest.approx(np.exp((1 - w) * np.log(ks[4]) + w * np.log(ks[8])), rel=1e-9, abs=0)
    assert got != pytest.approx(ks[6], rel=0.01, abs=0)
