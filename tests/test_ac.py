"""Hand checks of tensyn/ac.py: the stage's small-signal network in the benches' fixture (nodes nd, vout, tail,
nb), against "A CAD Tool for the Optimal Synthesis of Input Stage Differential Amplifier", chapter 6, eqs. 6.1
(UGB), 6.2 (input-referred noise) and 6.3 (gain).

Element dicts are written by hand in plain numbers, SI units, no tables, no ngspice. The reference stage:
  pair   gm1 = gm2 = gm = 100 uS, gds1 = gds2 = 30 nS, no gmb
  load   gm3 = gm4 (the mirror's ratio gm4 / (gm3 + gds3) = 1 exactly, gds3 = 0), gds4 = 20 nS
  tail   ideal: gm5 = 0, gds5 = 0 (nb then hangs on g_nb = 1 mS alone and drives nothing)
  caps   c_out = 0.5 pF; c_nd, cgd1, cgd4, cgs1, c_tail, cgd5, c_nb = 0 unless a case sets c_nd
Hand values are written as numbers (python as a calculator), the arithmetic and units in the comments.
k T at 300 K = 1.380649e-23 J/K * 300 K = 4.141947e-21 J; (8/3) k T = 1.104519e-20 J.
"""
import numpy as np
import pytest

from tensyn import ac

T_K = 300.0
KT8_3 = 1.104519e-20      # (8/3) k T at 300 K, J


def hand(value, rel):
    """A hand value within rel; abs=0, since pytest.approx's default abs of 1e-12 would pass any V/rtHz or F."""
    return pytest.approx(value, rel=rel, abs=0)


def stage(gm=100e-6, gm_mirror=10e-3, c_nd=0.0, **over):
    """The reference stage as an element dict of plain numbers; every noise source off (S = 0)."""
    e = {"gm1": gm, "gmb1": 0.0, "gds1": 30e-9, "gm2": gm, "gmb2": 0.0, "gds2": 30e-9,
         "gm3": gm_mirror, "gds3": 0.0, "gm4": gm_mirror, "gds4": 20e-9,
         "gm5": 0.0, "gds5": 0.0, "g_nb": 1e-3,
         "cgd1": 0.0, "cgs1": 0.0, "cgd4": 0.0, "cgd5": 0.0,
         "c_nd": c_nd, "c_out": 0.5e-12, "c_tail": 0.0, "c_nb": 0.0,
         "s_m1": 0.0, "s_m2": 0.0, "s_m3": 0.0, "s_m4": 0.0, "s_m5": 0.0, "s_bias": 0.0}
    e.update(over)
    return e


# eq. 6.1 of the reference stage: 100e-6 S / (2 pi * 0.5e-12 F) = 3.183099e7 Hz
UGB_61_HZ = 3.183099e7


# ---------------------------------------------------------------- single-pole limit: eqs. 6.3 and 6.1

def test_single_pole_dc_gain_is_eq_6_3():
    # mirror node without capacitance (c_nd = cgd1 = cgd4 = 0, gm3 = gm4 = 10 mS), ideal tail, no gmb:
    # eq. 6.3, Ad = gm / (gds2 + gds4) = 100e-6 S / (30e-9 S + 20e-9 S) = 2000 V/V. The network keeps the
    # pair's gds at the tail, a correction of order gds/gm = 3e-4 at most.
    assert abs(ac.gain(stage(), 1.0)[0]) == hand(2000.0, 1e-3)


def test_single_pole_ugb_is_eq_6_1():
    # eq. 6.1: 3.183099e7 Hz (above); |A| = gm / |gds2 + gds4 + j w C| falls to 1 at
    # w C = sqrt(gm^2 - (gds2 + gds4)^2), (gds/gm)^2 / 2 = 1.25e-7 below eq. 6.1
    assert ac.ugb_hz(stage(), UGB_61_HZ)[0] == hand(3.183099e7, 1e-3)


def test_body_effect_leaves_the_differential_gain():
    # gmb1 = gmb2 = 20 uS with an ideal tail: i1 + i2 = 0 gives vt = gm vin / (2 (gm + gmb)), so
    # i1 = gm vin - (gm + gmb) vt = gm vin / 2, as without gmb: Ad still 2000 V/V
    assert abs(ac.gain(stage(gmb1=20e-6, gmb2=20e-6), 1.0)[0]) == hand(2000.0, 1e-3)


# ---------------------------------------------------------------- the mirror's pole-zero pair

def test_mirror_doublet_lowers_the_ugb():
    # gm3 = gm4 = 100 uS, c_nd = 0.5 pF: the mirror pole p = gm3 / c_nd = 2 pi * 3.183099e7 Hz, at eq. 6.1's UGB.
    # Half the signal current reaches vout through the mirror, 1 / (1 + s/p), half straight, so
    # A(s) = gm / (s C) * (1 + s/2p) / (1 + s/p). With x = w / p: |A| = 1 at (1/x) |1 + jx/2| / |1 + jx| = 1,
    # i.e. 1 + x^2/4 = x^2 (1 + x^2), x^4 + 0.75 x^2 - 1 = 0, x^2 = (-0.75 + sqrt(4.5625)) / 2
    # = (-0.75 + 2.136001) / 2 = 0.6930005, x = 0.8324665; UGB = 0.8324665 * 3.183099e7 Hz = 2.649823e7 Hz
    e = stage(gm_mirror=100e-6, c_nd=0.5e-12)
    ugb = ac.ugb_hz(e, UGB_61_HZ)[0]
    assert ugb == hand(2.649823e7, 1e-2)
    assert ugb < 0.84 * UGB_61_HZ


# ---------------------------------------------------------------- noise: eq. 6.2 by parts

@pytest.mark.parametrize("gm, want", [
    # S1 = S2 = (8/3) k T g gm, g = 1.2. Ideal tail: a drain noise current i_n in M1 splits i_n/2 into each
    # side and reaches vout as a short-circuit current i_n, as the signal gm vin does, so
    # IRN = sqrt(S1 + S2) / gm = sqrt(2 (8/3) k T g gm / gm^2).
    # gm = 100 uS: S = 1.104519e-20 J * 1.2 * 100e-6 S = 1.325423e-24 A^2/Hz;
    #   sqrt(2 * 1.325423e-24) / 100e-6 = 1.628142e-12 / 1e-4 = 1.628142e-8 V/rtHz
    (100e-6, 1.628142e-8),
    # gm = 50 uS: S = 6.627115e-25 A^2/Hz; sqrt(1.325423e-24) / 50e-6 = 1.151270e-12 / 5e-5 = 2.302540e-8 V/rtHz
    (50e-6, 2.302540e-8),
])
@pytest.mark.parametrize("f_hz", [1e3, 10e6])
def test_pair_thermal_noise(gm, want, f_hz):
    # single pole (c_nd = 0): the source and the signal see the same output node, so the ratio holds at any f
    e = stage(gm=gm)
    e["s_m1"] = e["s_m2"] = KT8_3 * 1.2 * gm
    irn, parts, _ = ac.noise(e, f_hz, T_K)
    assert irn[0] == hand(want, 1e-3)
    assert parts["m3"][0] == 0.0 and parts["m5"][0] == 0.0


@pytest.mark.parametrize("gm, gml, want", [
    # S3 = S4 = (8/3) k T g gml, g = 0.9, the mirror gm3 = gm4 = gml. M3's current sets v_nd = -i_n / gm3 and
    # M4 copies it to vout as i_n; M4's own lands on vout: IRN = sqrt(S3 + S4) / gm = sqrt(2 (8/3) k T g gml) / gm.
    # gm = 100 uS, gml = 50 uS: S = 1.104519e-20 J * 0.9 * 50e-6 S = 4.970336e-25 A^2/Hz;
    #   sqrt(9.940673e-25) / 100e-6 = 9.970292e-13 / 1e-4 = 9.970292e-9 V/rtHz
    (100e-6, 50e-6, 9.970292e-9),
    # swapped, gm = 50 uS, gml = 100 uS: S = 9.940673e-25 A^2/Hz;
    #   sqrt(1.988135e-24) / 50e-6 = 1.410012e-12 / 5e-5 = 2.820025e-8 V/rtHz
    (50e-6, 100e-6, 2.820025e-8),
])
@pytest.mark.parametrize("f_hz", [1e3, 10e6])
def test_load_thermal_noise(gm, gml, want, f_hz):
    e = stage(gm=gm, gm_mirror=gml)
    e["s_m3"] = e["s_m4"] = KT8_3 * 0.9 * gml
    irn, parts, _ = ac.noise(e, f_hz, T_K)
    assert irn[0] == hand(want, 1e-3)
    assert parts["m1"][0] == 0.0 and parts["m2"][0] == 0.0


# tail source: S5 = (8/3) k T * 1.0 * 100e-6 S = 1.104519e-24 A^2/Hz; without any rejection it would read
# sqrt(S5) / gm = 1.050961e-12 / 1e-4 = 1.050961e-8 V/rtHz at the input
S5 = KT8_3 * 100e-6
NO_REJECTION_V = 1.050961e-8


def test_tail_noise_rejected_with_ideal_mirror():
    # gm3 = gm4 = gm = 100 uS, c_nd = 0, 1 kHz: the tail current i splits i/2 into each side; the mirror copies
    # M1's half to vout against M2's half, so it cancels but for the drain conductance. With gm3 = gm,
    # v_nd - vt = 0 and gds1 carries nothing; M2 alone carries gds2 (vout - vt), vt = -i / (2 gm):
    # vout = gds2 vt / (gds2 + gds4), and over Ad = gm / (gds2 + gds4): IRN = sqrt(S5) gds2 / (2 gm^2)
    # = 1.050961e-8 V/rtHz * 30e-9 S / (2 * 100e-6 S) = 1.050961e-8 * 1.5e-4 = 1.576442e-12 V/rtHz
    e = stage(gm_mirror=100e-6, s_m5=S5)
    irn = ac.noise(e, 1e3, T_K)[0][0]
    assert irn < 1e-3 * NO_REJECTION_V
    assert irn == hand(1.576442e-12, 1e-2)


def test_tail_noise_through_the_mirror_pole():
    # c_nd = 0.5 pF: mirror pole p at 3.183099e7 Hz, and f at p (x = f / p = 1). The mirrored half arrives as
    # (i/2) / (1 + jx), so the output current is (i/2) (1 - 1/(1 + jx)) = (i/2) jx / (1 + jx); the signal's is
    # gm vin (1 + jx/2) / (1 + jx). IRN = sqrt(S5) / gm * (x/2) / |1 + jx/2| = 1.050961e-8 * 0.5 / sqrt(1.25)
    # = 1.050961e-8 V/rtHz * 0.4472136 = 4.700041e-9 V/rtHz
    e = stage(gm_mirror=100e-6, c_nd=0.5e-12, s_m5=S5)
    assert ac.noise(e, 3.183099e7, T_K)[0][0] == hand(4.700041e-9, 1e-2)
    # and at 1 kHz, far under the pole, it is rejected again
    assert ac.noise(e, 1e3, T_K)[0][0] < 1e-3 * NO_REJECTION_V


# ---------------------------------------------------------------- ugb_hz outside its bracket

@pytest.mark.parametrize("scale", [0.01, 100.0])
def test_ugb_outside_bracket_is_nan(scale):
    # bracket f_guess / 20 to 5 f_guess: a guess 100x too low puts its top at 3.183099e7 / 100 * 5 = 1.59 MHz,
    # where |A| is still about 20; 100x too high puts its bottom at 3.183099e9 / 20 = 159 MHz, |A| about 0.2
    u = ac.ugb_hz(stage(), UGB_61_HZ * scale)
    assert u.shape == (1,)
    assert np.isnan(u[0])


def test_ugb_batch_keeps_each_point():
    # two candidates, the second's guess 100x too low: the first reads eq. 6.1's 3.183099e7 Hz, the second NaN
    e = {k: np.array([v, v]) for k, v in stage().items()}
    u = ac.ugb_hz(e, np.array([UGB_61_HZ, UGB_61_HZ / 100]))
    assert u[0] == hand(3.183099e7, 1e-3)
    assert np.isnan(u[1])


def test_ugb_of_a_point_does_not_depend_on_its_batch():
    """A point's UGB is the same alone and beside others (the bisection runs a fixed count of steps): the
    sizing's trace must not move when the line of widths is shortened."""
    one = ac.ugb_hz(stage(c_nd=0.2e-12), np.array([UGB_61_HZ]))
    e = {k: np.array([v, v * 2]) for k, v in stage(c_nd=0.2e-12).items()}
    both = ac.ugb_hz(e, np.array([UGB_61_HZ, 2 * UGB_61_HZ]))
    assert both[0] == one[0]


# ---------------------------------------------------------------- drain_noise

def test_drain_noise_hand_value():
    # g = 1.2, gm = 100 uS, nf = 8, K = 2e-18 A^2 Hz^(alpha-1), alpha = 0.9, f = 1 MHz, T = 300 K:
    # thermal (8/3) k T g gm = 1.104519e-20 J * 1.2 * 1e-4 S = 1.325423e-24 A^2/Hz
    # flicker nf K / f^alpha = 8 * 2e-18 / (1e6)^0.9 = 1.6e-17 / 2.511886e5 = 6.369715e-23 A^2/Hz
    # total 6.502257e-23 A^2/Hz
    assert ac.drain_noise(1.2, 100e-6, 8, 2e-18, 0.9, 1e6, T_K) == hand(6.502257e-23, 1e-6)
    assert ac.drain_noise(1.2, 100e-6, 0, 2e-18, 0.9, 1e6, T_K) == hand(1.325423e-24, 1e-6)
    assert ac.drain_noise(0.0, 100e-6, 8, 2e-18, 0.9, 1e6, T_K) == hand(6.369715e-23, 1e-6)
    # gm and nf as arrays: gm = 50 uS halves the thermal part, 6.627115e-25 + 6.369715e-23 = 6.435986e-23
    got = ac.drain_noise(1.2, np.array([100e-6, 50e-6]), 8, 2e-18, 0.9, 1e6, T_K)
    assert got == hand([6.502257e-23, 6.435986e-23], 1e-6)
