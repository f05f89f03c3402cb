"""Hand checks of tensyn/thesis.py: the equations of "A CAD Tool for the Optimal Synthesis of Input Stage
Differential Amplifier", chapter 6, sections 6.2 and 6.5, with design reviews DR2 (flicker budget) and DR5
(printed forms).

Each equation forward (sizes to figures) and back (figures to sizes). Where two arguments of one kind differ, a
second case swaps them and checks its own hand value. Hand values are written as numbers (worked out with python
as a calculator), the arithmetic and units in the comments; compared at rel 1e-6, the numbers carry 7 digits.

Arrays: every function of thesis.py passes its arguments through numpy (np.asarray, or numpy arithmetic in the
_printed forms), so each takes numpy arrays; one array case is checked here (gm_for_noise_s and irn_v, two IRNs).
Pure arithmetic: no ngspice, no tables.
"""
import numpy as np
import pytest

from tensyn import thesis as th

R = 1e-6      # relative tolerance against the 7-digit hand numbers
T = 300.0     # K; k T = 1.380649e-23 J/K * 300 K = 4.141947e-21 J, 16 k T = 6.627115e-20 J,
#               (16/3) k T = 2.209038e-20 J


def hand(value, rel=R):
    """A hand value within rel; abs=0, since pytest.approx's default abs of 1e-12 would pass any V^2/Hz or F."""
    return pytest.approx(value, rel=rel, abs=0)


# ---------------------------------------------------------------- eq. 6.1: UGB

def test_eq_6_1_ugb_forward_back():
    # 1e-3 S / (2 pi * 1e-12 F) = 1.591549e8 Hz
    assert th.ugb_hz(1e-3, 1e-12) == hand(1.591549e8)
    # back: 2 pi * 100e6 Hz * 2e-12 F = 1.256637e-3 S; and 1.256637e-3 S / (2 pi * 2e-12 F) = 100 MHz
    gm = th.gm_for_ugb_s(100e6, 2e-12)
    assert gm == hand(1.256637e-3)
    assert th.ugb_hz(gm, 2e-12) == hand(100e6)


# ---------------------------------------------------------------- eq. 6.2: input-referred noise

def test_eq_6_2_load_factor():
    # gmi = 1 mS, gml = 0.5 mS (gml/gmi = 0.5): (16/3) k T / 1e-3 S = 2.209038e-17 V^2/Hz;
    # x (1 + 0.5e-3/1e-3) = 3.313558e-17 V^2/Hz (without the load factor it would read 2.209038e-17)
    assert th.irn2_thermal(1e-3, 0.5e-3, T) == hand(3.313558e-17), \
        "(1 + gml/gmi) load factor dropped from eq. 6.2"
    # gmi and gml swapped: (16/3) k T / 0.5e-3 S = 4.418077e-17 V^2/Hz; x (1 + 1e-3/0.5e-3) = 1.325423e-16 V^2/Hz
    assert th.irn2_thermal(0.5e-3, 1e-3, T) == hand(1.325423e-16), \
        "(1 + gml/gmi) load factor dropped from eq. 6.2"


def test_eq_6_2_thermal_factors_and_irn_v():
    # g_i = 1.2, g_l = 0.8: 2.209038e-17 V^2/Hz * (1.2 + 0.8 * 0.5) = 3.534461e-17 V^2/Hz
    assert th.irn2_thermal(1e-3, 0.5e-3, T, g_i=1.2, g_l=0.8) == hand(3.534461e-17)
    # g_i and g_l swapped: 2.209038e-17 V^2/Hz * (0.8 + 1.2 * 0.5) = 3.092654e-17 V^2/Hz
    assert th.irn2_thermal(1e-3, 0.5e-3, T, g_i=0.8, g_l=1.2) == hand(3.092654e-17)
    # one g for both: 1.2 * 3.313558e-17 V^2/Hz = 3.976269e-17 V^2/Hz
    assert th.irn2_thermal(1e-3, 0.5e-3, T, g_i=1.2) == hand(3.976269e-17)
    # sqrt(3.313558e-17 V^2/Hz) = 5.756351e-9 V/rtHz; gmi and gml swapped: sqrt(1.325423e-16) = 1.151270e-8 V/rtHz
    assert th.irn_v(1e-3, 0.5e-3, T) == hand(5.756351e-9)
    assert th.irn_v(0.5e-3, 1e-3, T) == hand(1.151270e-8)
    # plus flicker 1e-17 V^2/Hz: sqrt(3.313558e-17 + 1e-17) = sqrt(4.313558e-17) = 6.567768e-9 V/rtHz
    assert th.irn_v(1e-3, 0.5e-3, T, flicker_v2=1e-17) == hand(6.567768e-9)


# ---------------------------------------------------------------- eq. 6.9: gmi for an IRN

def test_noise_root_positive():
    # IRN = 5 nV/rtHz, gml = 0.5 mS: a = 3 * 25e-18 = 7.5e-17 V^2/Hz, b = 16 k T = 6.627115e-20 J,
    # c = 16 k T gml = 3.313558e-23 J S; b^2 + 4 a c = 4.391866e-39 + 9.940673e-39 = 1.433254e-38, sqrt = 1.197186e-19;
    # (b + sqrt) / 2a = 1.859897e-19 / 1.5e-16 = 1.239932e-3 S
    # (the other root: (b - sqrt) / 2a = -5.344743e-20 / 1.5e-16 = -3.563162e-4 S)
    gm = th.gm_for_noise_s(5e-9, 0.5e-3, T)
    assert gm > 0 and gm == hand(1.239932e-3), "negative root of eq. 6.9 taken"


def test_eq_6_9_back_to_irn_and_swaps():
    gm = th.gm_for_noise_s(5e-9, 0.5e-3, T)                      # 1.239932e-3 S (above)
    assert th.irn_v(gm, 0.5e-3, T) == hand(5e-9)
    # gmi and gml swapped on the way back: (16/3) k T / 0.5e-3 S = 4.418077e-17 V^2/Hz;
    # x (1 + 1.239932e-3/0.5e-3 = 3.479863) = 1.537430e-16 V^2/Hz -> 1.239932e-8 V/rtHz, not 5 nV/rtHz
    assert th.irn_v(0.5e-3, gm, T) == hand(1.239932e-8)
    # g_i = 1.2, g_l = 0.8: b = 1.2 * 16 k T = 7.952538e-20, c = 0.8 * 3.313558e-23 = 2.650846e-23;
    # b^2 + 4ac = 6.324286e-39 + 7.952538e-39 = 1.427682e-38, sqrt = 1.194857e-19; (b + sqrt)/1.5e-16 = 1.326740e-3 S
    gm_a = th.gm_for_noise_s(5e-9, 0.5e-3, T, g_i=1.2, g_l=0.8)
    assert gm_a == hand(1.326740e-3)
    # swapped, g_i = 0.8, g_l = 1.2: b = 5.301692e-20, c = 3.976269e-23; b^2 + 4ac = 2.810794e-39 + 1.192881e-38
    # = 1.473960e-38, sqrt = 1.214068e-19; (b + sqrt)/1.5e-16 = 1.162825e-3 S
    gm_b = th.gm_for_noise_s(5e-9, 0.5e-3, T, g_i=0.8, g_l=1.2)
    assert gm_b == hand(1.162825e-3)
    assert th.irn_v(gm_a, 0.5e-3, T, g_i=1.2, g_l=0.8) == hand(5e-9)
    assert th.irn_v(gm_b, 0.5e-3, T, g_i=0.8, g_l=1.2) == hand(5e-9)


def test_flicker_budget_thermal_dominant():
    # DR2, flicker 1% of IRN^2: F = 0.01 * 25e-18 = 2.5e-19 V^2/Hz, budget 2.475e-17 V^2/Hz, a = 7.425e-17;
    # b^2 + 4ac = 4.391866e-39 + 9.841266e-39 = 1.423313e-38, sqrt = 1.193027e-19;
    # (6.627115e-20 + 1.193027e-19) / 1.485e-16 = 1.249655e-3 S (0.8% above the no-flicker 1.239932e-3 S)
    gm = th.gm_for_noise_s(5e-9, 0.5e-3, T, flicker_v2=2.5e-19)
    assert gm > 0, "negative root of eq. 6.9 taken"
    assert gm == hand(1.249655e-3), "flicker budget: flicker added to the budget instead of taken off"
    assert th.irn_v(gm, 0.5e-3, T, flicker_v2=2.5e-19) == hand(5e-9)


def test_flicker_budget_dominant():
    msg = "flicker budget: flicker added to the budget instead of taken off"
    # DR2, flicker 90% of IRN^2: F = 0.9 * 25e-18 = 2.25e-17 V^2/Hz, budget 0.1 IRN^2 = 2.5e-18 V^2/Hz, a = 7.5e-18;
    # b^2 + 4ac = 4.391866e-39 + 9.940673e-40 = 5.385933e-39, sqrt = 7.338892e-20;
    # (6.627115e-20 + 7.338892e-20) / 1.5e-17 = 9.310671e-3 S (7.51x the no-flicker 1.239932e-3 S: with gml > 0
    # the root does not scale as 1/budget)
    gm = th.gm_for_noise_s(5e-9, 0.5e-3, T, flicker_v2=2.25e-17)
    assert gm > 0, "negative root of eq. 6.9 taken"
    assert gm == hand(9.310671e-3), msg
    assert th.irn_v(gm, 0.5e-3, T, flicker_v2=2.25e-17) == hand(5e-9)
    # gml = 0 leaves gmi = b / a = 16 k T / (3 budget): no flicker 6.627115e-20 / 7.5e-17 = 8.836154e-4 S;
    # budget 0.1 IRN^2: 6.627115e-20 / 7.5e-18 = 8.836154e-3 S, 10x the no-flicker gmi
    gm0 = th.gm_for_noise_s(5e-9, 0.0, T)
    gm9 = th.gm_for_noise_s(5e-9, 0.0, T, flicker_v2=2.25e-17)
    assert gm0 == hand(8.836154e-4)
    assert gm9 == hand(8.836154e-3) and gm9 / gm0 == hand(10.0), msg


def test_flicker_floor_refuses():
    # flicker equal to IRN^2 leaves no budget; above IRN^2 a negative one: both refuse (FlickerFloor, a ValueError)
    for flicker_v2 in (5e-9 ** 2, 2 * 5e-9 ** 2):
        with pytest.raises(th.FlickerFloor, match="flicker floor"):
            th.gm_for_noise_s(5e-9, 0.5e-3, T, flicker_v2=flicker_v2)
    with pytest.raises(ValueError):
        th.gm_for_noise_s(np.array([5e-9, 10e-9]), 0.5e-3, T, flicker_v2=10e-9 ** 2)


def test_noise_arrays():
    # 5 nV/rtHz: 1.239932e-3 S (above); 10 nV/rtHz: a = 3e-16, b^2 + 4ac = 4.391866e-39 + 3.976269e-38 = 4.415456e-38,
    # sqrt = 2.101299e-19; (6.627115e-20 + 2.101299e-19) / 6e-16 = 4.606683e-4 S
    irn = np.array([5e-9, 10e-9])
    gm = th.gm_for_noise_s(irn, 0.5e-3, T)
    assert gm == hand([1.239932e-3, 4.606683e-4])
    assert th.irn_v(gm, 0.5e-3, T) == hand(irn)


# ---------------------------------------------------------------- eqs. 6.3 to 6.8: gain and the plane

def test_eq_6_3_ad():
    # 1e-3 S / (2e-6 S + 3e-6 S) = 200 V/V; gds_i and gds_l swapped give the same sum, 200 again (a swap of the two
    # cannot be seen); gm_i taken for a gds would read 2e-6 / (1e-3 + 3e-6) = 1.994018e-3, so 200 shows gm_i on top
    assert th.ad(1e-3, 2e-6, 3e-6) == hand(200.0)
    assert th.ad(1e-3, 3e-6, 2e-6) == hand(200.0)
    assert th.ad(2e-6, 1e-3, 3e-6) == hand(1.994018e-3)


KN, LI, LL, DXN, DXP = 200e-6, 1e-6, 2e-6, 0.1e-6, 0.05e-6    # A/V^2, m, m, m/V, m/V


def test_eq_6_6_gain_constant():
    # 2 sqrt(200e-6 / 1e-6) = 28.28427; 0.1e-6/1e-6 + 0.05e-6/2e-6 = 0.125 1/V; G = 226.2742 sqrt(A/m)
    assert th.gain_constant_g(KN, LI, DXN, LL, DXP) == hand(226.2742)
    # Li and Ll swapped: 2 sqrt(200e-6 / 2e-6) = 20; 0.1e-6/2e-6 + 0.05e-6/1e-6 = 0.1 1/V; G = 200.0
    assert th.gain_constant_g(KN, LL, DXN, LI, DXP) == hand(200.0)
    # dxd_n and dxd_p swapped: 0.05e-6/1e-6 + 0.1e-6/2e-6 = 0.1 1/V; G = 28.28427 / 0.1 = 282.8427
    assert th.gain_constant_g(KN, LI, DXP, LL, DXN) == hand(282.8427)


def test_eqs_6_5_6_7_plane_forward_back():
    g = th.gain_constant_g(KN, LI, DXN, LL, DXP)                  # 226.2742 sqrt(A/m), G^2 = 51200 A/m
    # forward: 226.2742 * sqrt(10e-6 m / 100e-6 A) = 226.2742 * 0.3162278 = 71.55418 V/V
    assert th.ad_on_plane(g, 10e-6, 100e-6) == hand(71.55418)
    # back, point A at Iref = 100 uA, Ad = 100: Wi = Ad^2 Iref / G^2 = 1e4 * 1e-4 / 51200 = 1.953125e-5 m
    w = th.w_at_point_a(g, 100.0, 100e-6)
    assert w == hand(1.953125e-5)
    assert th.ad_on_plane(g, w, 100e-6) == hand(100.0)
    # eq. 6.7: (226.2742 / 100) * sqrt(1.953125e-5 m) = 2.262742 * 4.419417e-3 = 0.01 sqrt(A) = sqrt(100 uA)
    assert th.sqrt_iref_line(g, 100.0, np.sqrt(w)) == hand(0.01)


def test_eq_6_4_by_its_parts():
    # point A above, Wi = 19.53125 um, Iref = 100 uA: gmi = sqrt(200e-6 * 19.53125 * 100e-6) = sqrt(3.90625e-7)
    # = 6.25e-4 S; gds_i = 50e-6 A * 0.1 1/V = 5e-6 S, gds_l = 50e-6 A * 0.025 1/V = 1.25e-6 S;
    # Ad = 6.25e-4 S / 6.25e-6 S = 100
    gm = th.gm_square_law(KN, 1.953125e-5, LI, 100e-6)
    assert gm == hand(6.25e-4)
    assert th.ad(gm, 5e-6, 1.25e-6) == hand(100.0)


# ---------------------------------------------------------------- eqs. 6.10 to 6.13: Ad*UGB

def test_eq_6_12_si_against_ad_times_ugb():
    # the same point: UGB = 6.25e-4 S / (2 pi 1e-12 F) = 9.947184e7 Hz, times Ad = 100: 9.947184e9 Hz;
    # eq. 6.12: 200e-6 / (pi 1e-12) = 6.366198e7 * (19.53125e-6 / 1e-6 = 19.53125) / 0.125 = 9.947184e9 Hz
    assert th.ugb_hz(6.25e-4, 1e-12) * 100.0 == hand(9.947184e9)
    assert th.ad_ugb_hz(KN, 1.953125e-5, LI, DXN, LL, DXP, 1e-12) == hand(9.947184e9)


def test_eq_6_13_printed_against_si():
    # SI, Wi = 100e-6 m, C = 1 pF: 6.366198e7 * 100 / 0.125 = 5.092958e10 Hz
    assert th.ad_ugb_hz(KN, 100e-6, LI, DXN, LL, DXP, 1e-12) == hand(5.092958e10)
    # printed, Wi = 100 um ("10" = 10 V/um): 10 * 200e-6 * 100 / (pi 1e-12) = 6.366198e10; / (1 + 1/(2*2)) = 5.092958e10
    assert th.ad_ugb_printed(KN, 100.0, 1.0, 2.0, 1e-12) == hand(5.092958e10)
    # Li and Ll swapped, SI: 6.366198e7 * (100e-6/2e-6 = 50) / (0.1e-6/2e-6 + 0.05e-6/1e-6 = 0.1) = 3.183099e10 Hz;
    # printed: 6.366198e10 / (1 + 2/(2*1)) = 3.183099e10 Hz
    assert th.ad_ugb_hz(KN, 100e-6, LL, DXN, LI, DXP, 1e-12) == hand(3.183099e10)
    assert th.ad_ugb_printed(KN, 100.0, 2.0, 1.0, 1e-12) == hand(3.183099e10)
    # dxd_n and dxd_p swapped: 6.366198e7 * 100 / (0.05 + 0.05 = 0.1) = 6.366198e10 Hz
    assert th.ad_ugb_hz(KN, 100e-6, LI, DXP, LL, DXN, 1e-12) == hand(6.366198e10)
    # DR5: Wi in metres into the printed form: 10 * 200e-6 * 100e-6 / (pi 1e-12) / 1.25 = 5.092958e4 Hz, 1e6 too low
    assert th.ad_ugb_printed(KN, 100e-6, 1.0, 2.0, 1e-12) == hand(5.092958e4)


# ---------------------------------------------------------------- eqs. 6.14 to 6.34: drain capacitance and the bound

LAM, CJD, CJSW = 0.6, 0.4e-15, 0.3e-15     # um, F/um^2, F/um (the thesis's units)


def test_eq_6_28_against_6_29_6_30():
    # 6.28, Wi = 100 um: (100 + 1.2) * 2.4 * 0.4e-15 + (100 + 10.8) * 0.3e-15 = 97.152e-15 + 33.24e-15 = 1.30392e-13 F
    assert th.c_out_unloaded_printed(100.0, LAM, CJD, CJSW) == hand(1.30392e-13)
    # Cjd and Cj-sw swapped: 101.2 * 2.4 * 0.3e-15 + 110.8 * 0.4e-15 = 72.864e-15 + 44.32e-15 = 1.17184e-13 F
    assert th.c_out_unloaded_printed(100.0, LAM, CJSW, CJD) == hand(1.17184e-13)
    # 6.26 + 6.27 (drain extension 4 lambda = 2.4 um, load 2 lambda = 1.2 um wide):
    # input 100 * 2.4 * 0.4e-15 + 104.8 * 0.3e-15 = 1.2744e-13 F, load 1.2 * 2.4 * 0.4e-15 + 6 * 0.3e-15 = 2.952e-15 F;
    # sum 1.30392e-13 F
    assert th.c_db_device(100.0, 2.4, CJD, CJSW) == hand(1.2744e-13)
    assert th.c_db_device(1.2, 2.4, CJD, CJSW) == hand(2.952e-15)
    # 6.30: 100 * (0.96e-15 + 1.108 * 0.3e-15) = 1.2924e-13 F, short of 6.28 by 8 lambda^2 Cjd = 1.152e-15 F (0.9%)
    assert th.c_out_wide_printed(100.0, LAM, CJD, CJSW) == hand(1.2924e-13)
    # Wi = 1e4 um >> lambda: 6.28 = 1.260439e-11 F, 6.30 = 1.260324e-11 F, 9.1e-5 apart
    assert th.c_out_unloaded_printed(1e4, LAM, CJD, CJSW) == hand(1.260439e-11)
    assert th.c_out_wide_printed(1e4, LAM, CJD, CJSW) == hand(1.260324e-11)
    assert th.c_out_wide_printed(1e4, LAM, CJD, CJSW) == hand(
        th.c_out_unloaded_printed(1e4, LAM, CJD, CJSW), rel=1e-4)


def test_eqs_6_31_to_6_34_printed_bound():
    # 4 lambda Cjd = 2.4 * 0.4e-15 = 0.96e-15 F/um; + Cj-sw = 1.26e-15 F/um; pi * 1.26e-15 = 3.958407e-15
    # 6.33: 10 * 200e-6 / 3.958407e-15 = 5.052538e11 Hz
    assert th.ad_ugb_bound_printed(KN, 100.0, LAM, CJD, CJSW, 1.2, 2.4, "6.33") == hand(5.052538e11)
    # 6.32, Li = 1.2, Ll = 2.4 um: / (1 + 1.2/4.8) = / 1.25 -> 4.042030e11 Hz;
    # Li and Ll swapped: / (1 + 2.4/2.4) = / 2 -> 2.526269e11 Hz
    assert th.ad_ugb_bound_printed(KN, 100.0, LAM, CJD, CJSW, 1.2, 2.4, "6.32") == hand(4.042030e11)
    assert th.ad_ugb_bound_printed(KN, 100.0, LAM, CJD, CJSW, 2.4, 1.2, "6.32") == hand(2.526269e11)
    # 6.31, Wi = 100 um: 0.96e-15 + (1 + 10.8/100) * 0.3e-15 = 1.2924e-15 F/um; 2e-3 / (pi 1.2924e-15) = 4.925873e11;
    # / 1.25 = 3.940698e11 Hz; the same as eq. 6.13 into CL = 1.2924e-13 F (6.30):
    # 10 * 200e-6 * 100 / (pi 1.2924e-13) / 1.25 = 3.940698e11 Hz
    assert th.ad_ugb_bound_printed(KN, 100.0, LAM, CJD, CJSW, 1.2, 2.4, "6.31") == hand(3.940698e11)
    assert th.ad_ugb_printed(KN, 100.0, 1.2, 2.4, 1.2924e-13) == hand(3.940698e11)
    # Li and Ll swapped in 6.31: 4.925873e11 / 2 = 2.462936e11 Hz
    assert th.ad_ugb_bound_printed(KN, 100.0, LAM, CJD, CJSW, 2.4, 1.2, "6.31") == hand(2.462936e11)
    # 6.31 -> 6.32 for Wi >> 18 lambda: Wi = 1e7 um, 18 * 0.6 / 1e7 * 0.3/1.26 = 2.6e-7 apart
    assert th.ad_ugb_bound_printed(KN, 1e7, LAM, CJD, CJSW, 1.2, 2.4, "6.31") == hand(4.042030e11)
    # 6.34: 20 * 200e-6 / (3 pi 1.26e-15) = 3.368359e11 Hz = 6.32 at Li = Ll (5.052538e11 / 1.5)
    assert th.ad_ugb_bound_printed(KN, 100.0, LAM, CJD, CJSW, 1.2, 2.4, "6.34") == hand(3.368359e11)
    assert th.ad_ugb_bound_printed(KN, 100.0, LAM, CJD, CJSW, 1.2, 1.2, "6.32") == hand(3.368359e11)
    # 6.33 is 6.32 with Li/Ll -> 0: Li/Ll = 1e-9 reads 5.052538e11 / (1 + 5e-10)
    assert th.ad_ugb_bound_printed(KN, 100.0, LAM, CJD, CJSW, 1e-9, 1.0, "6.32") == hand(5.052538e11)
    # DR5: in SI the bound is eq. 6.12 into CL = Wi (4 lambda Cjd + Cj-sw) = 100e-6 m * 1.26e-9 F/m = 1.26e-13 F,
    # Li = 1.2e-6 m, Ll = 2.4e-6 m: 200e-6 / (pi 1.26e-13) = 5.052538e8 * (100/1.2 = 83.33333)
    # / (0.1/1.2 + 0.05/2.4 = 0.1041667 1/V) = 4.042030e11 Hz, the printed 6.32 above
    assert th.ad_ugb_hz(KN, 100e-6, 1.2e-6, DXN, 2.4e-6, DXP, 1.26e-13) == hand(4.042030e11)
    # coded literally in SI (lambda = 0.6e-6 m, Cjd = 0.4e-3 F/m^2, Cj-sw = 0.3e-9 F/m) the "10" stays 10 and
    # 6.33 reads 10 * 200e-6 / (pi 1.26e-9 F/m) = 5.052538e5 Hz, 1e6 too low
    si_literal = th.ad_ugb_bound_printed(KN, 100e-6, 0.6e-6, 0.4e-3, 0.3e-9, 1.2, 2.4, "6.33")
    assert si_literal == hand(5.052538e5)
    with pytest.raises(ValueError, match="not one of"):
        th.ad_ugb_bound_printed(KN, 100.0, LAM, CJD, CJSW, 1.2, 2.4, "6.35")


def test_eqs_6_17_to_6_22_junction():
    # 6.19: VT = 1.380649e-23 * 300 / 1.602177e-19 = 2.585200e-2 V; ln(1e23 * 1e26 / 1e16^2 = 1e17) = 39.14395;
    # phi0 = 1.011949 V; NA and ND enter as a product, so their swap gives the same
    assert th.built_in_v(1e23, 1e26, 1e16, T) == hand(1.011949)
    assert th.built_in_v(1e26, 1e23, 1e16, T) == hand(1.011949)
    # 6.18: 1.602177e-19 C * 11.7 * 8.854188e-12 F/m * 1e23 m^-3 / (2 * 0.9 V) = 9.220882e-7 F^2/m^4;
    # sqrt = 9.602543e-4 F/m^2
    assert th.cj0_step(11.7, 1e23, 0.9) == hand(9.602543e-4)
    # 6.17: 1e-3 F/m^2 / sqrt(1 + 2.4 V / 0.8 V) = 5e-4 F/m^2; VDB and phi0 swapped: 1e-3 / sqrt(1 + 1/3) = 8.660254e-4
    assert th.c_junction(1e-3, 2.4, 0.8) == hand(5e-4)
    assert th.c_junction(1e-3, 0.8, 2.4) == hand(8.660254e-4)
    # 6.22: 2e-12 m^2 * 1e-3 F/m^2 + 6e-6 m * 1e-10 F/m = 2e-15 + 6e-16 = 2.6e-15 F;
    # area and perimeter swapped (6e-12 m^2, 2e-6 m): 6e-15 + 2e-16 = 6.2e-15 F
    assert th.c_db(2e-12, 1e-3, 6e-6, 1e-10) == hand(2.6e-15)
    assert th.c_db(6e-12, 1e-3, 2e-6, 1e-10) == hand(6.2e-15)
    # 6.23 in SI: W = 10 um, Ld = 0.29 um: 2.9e-12 m^2 * 1e-3 + 10.58e-6 m * 1e-10 = 2.9e-15 + 1.058e-15 = 3.958e-15 F
    assert th.c_db_device(10e-6, 0.29e-6, 1e-3, 1e-10) == hand(3.958e-15)


# ---------------------------------------------------------------- eqs. 6.35 to 6.38: the external load

def test_eq_6_38_load_factor_and_loaded_bound():
    # Cdi = 100 fF, Cdl = 50 fF, CL = 150 fF: 1 / (1 + 150/150) = 0.5
    assert th.load_factor(100e-15, 50e-15, 150e-15) == hand(0.5)
    # Cdi and CL swapped: 1 / (1 + 100/(150 + 50)) = 0.6666667; Cdl and CL swapped: 1 / (1 + 50/(100 + 150)) = 0.8333333
    assert th.load_factor(150e-15, 50e-15, 100e-15) == hand(0.6666667)
    assert th.load_factor(100e-15, 150e-15, 50e-15) == hand(0.8333333)
    # 6.35: eq. 6.12 into Cdi + Cdl = 150 fF: 200e-6 / (pi 150e-15) = 4.244132e8 * 800 = 3.395305e11 Hz;
    # loaded, x 0.5 = 1.697653e11 Hz, the same as eq. 6.12 into Cdi + Cdl + CL = 300 fF
    unloaded = th.ad_ugb_hz(KN, 100e-6, LI, DXN, LL, DXP, 150e-15)
    assert unloaded == hand(3.395305e11)
    assert th.ad_ugb_loaded(unloaded, 100e-15, 50e-15, 150e-15) == hand(1.697653e11)
    assert th.ad_ugb_hz(KN, 100e-6, LI, DXN, LL, DXP, 300e-15) == hand(1.697653e11)


def test_noise_root_refuses_what_is_no_target():
    """A target that is zero, negative or not a number, and a negative flicker density, are refused as inputs;
    a flicker floor names the element that reaches it (10 nV/rtHz target with 10.49 nV/rtHz of flicker)."""
    for irn in (0.0, -5e-9, float("nan")):
        with pytest.raises(ValueError, match="not above zero"):
            th.gm_for_noise_s(irn, 0.5e-3, T)
    with pytest.raises(ValueError, match="not a density"):
        th.gm_for_noise_s(5e-9, 0.5e-3, T, flicker_v2=-2.25e-17)
    with pytest.raises(th.FlickerFloor, match="flicker 10.49 nV/rtHz reaches the noise target 10 nV/rtHz"):
        th.gm_for_noise_s(np.array([5e-9, 1e-8]), 0.5e-3, T, flicker_v2=np.array([1e-18, 1.1e-16]))
