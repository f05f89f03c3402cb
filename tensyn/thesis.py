"""The equations of "A CAD Tool for the Optimal Synthesis of Input Stage Differential Amplifier", chapter 6.

The one implementation that sizing (`tensyn/stage.py`), the bound (`tensyn/bound.py`) and the tests call. Pure
functions of floats or numpy arrays, SI units throughout (A, V, S, F, m, Hz, K), except the functions whose name
ends in `_printed`: those are the thesis's printed forms (eqs. 6.13, 6.31 to 6.34) in its own units, kept only
for tests on the thesis's own numbers (design review DR5).

Where the thesis writes the thermal factor 2/3 (eq. 6.2), the kit's channel noise differs: the factor g of the
tables' noise fit, S_id = (8/3) k T g gm, is an argument (g = 1 gives the printed form), with one g for the
input pair and one for the load. Flicker, which eq. 6.2 ignores, is an input-referred density F_in (V^2/Hz)
taken off the noise budget before the root of eq. 6.9 (design review DR2).
"""
import math

import numpy as np

K_B = 1.380649e-23          # J/K
Q_E = 1.602176634e-19       # C
EPS0 = 8.8541878128e-12     # F/m


class FlickerFloor(ValueError):
    """The flicker noise alone reaches the noise target: no gm meets it."""


# ---------------------------------------------------------------- 6.1 to 6.3: UGB, noise, gain

def ugb_hz(gm_i_s, c_out_f):
    """Eq. 6.1: UGB = gmi / (2 pi C) (Hz)."""
    return np.asarray(gm_i_s) / (2 * math.pi * np.asarray(c_out_f))


def gm_for_ugb_s(ugb_hz_, c_out_f):
    """Eq. 6.1 solved for gmi: the least gmi (S) that gives ugb_hz_ into c_out_f."""
    return 2 * math.pi * np.asarray(ugb_hz_) * np.asarray(c_out_f)


def thermal_coeffs(gm_l_s, temp_k, g_i=1.0, g_l=None):
    """Eq. 6.2 written as the quadratic of eq. 6.9, 3 IRN^2 gmi^2 = b gmi + c: b = 16 k T g_i (the pair) and
    c = 16 k T g_l gml (the load, the (1 + gml/gmi) factor). Both eq. 6.2 and eq. 6.9 take them from here."""
    g_l = g_i if g_l is None else g_l
    b = 16.0 * K_B * np.asarray(temp_k) * g_i
    c = 16.0 * K_B * np.asarray(temp_k) * g_l * np.asarray(gm_l_s)
    return b, c


def irn2_thermal(gm_i_s, gm_l_s, temp_k, g_i=1.0, g_l=None):
    """Eq. 6.2 squared, with the thermal factors: (16/3) k T / gmi * (g_i + g_l * gml / gmi) (V^2/Hz).

    With g_i = g_l = 1 this is the printed (16/3) kT/gmi (1 + gml/gmi); with one g it is g times that.
    """
    gm_i_s = np.asarray(gm_i_s, float)
    b, c = thermal_coeffs(gm_l_s, temp_k, g_i, g_l)
    return (b * gm_i_s + c) / (3.0 * gm_i_s ** 2)


def irn_v(gm_i_s, gm_l_s, temp_k, g_i=1.0, g_l=None, flicker_v2=0.0):
    """Input-referred noise density (V/rtHz): eq. 6.2 with the thermal factors, plus the flicker density."""
    return np.sqrt(irn2_thermal(gm_i_s, gm_l_s, temp_k, g_i, g_l) + np.asarray(flicker_v2))


def gm_for_noise_s(irn_v_, gm_l_s, temp_k, g_i=1.0, g_l=None, flicker_v2=0.0):
    """Eq. 6.9: the positive root of 3 B gmi^2 - b gmi - c = 0 (S), b and c of eq. 6.2 (thermal_coeffs).

    B = IRN^2 - F_in is the thermal budget that flicker leaves (V^2/Hz). With g_i = g_l = 1 and F_in = 0 this is
    the printed (16kT + sqrt((16kT)^2 + 192 IRN^2 kT gml)) / (6 IRN^2). Raises FlickerFloor when B <= 0.
    """
    irn, fl = np.broadcast_arrays(np.asarray(irn_v_, float), np.asarray(flicker_v2, float))
    if not (np.all(np.isfinite(irn)) and np.all(irn > 0)):
        raise ValueError(f"noise target {irn[~(np.isfinite(irn) & (irn > 0))].flat[0]!r} V/rtHz is not above zero")
    if not (np.all(np.isfinite(fl)) and np.all(fl >= 0)):
        raise ValueError(f"flicker density {fl[~(np.isfinite(fl) & (fl >= 0))].flat[0]!r} V^2/Hz is not a "
                         f"density (negative or not a number)")
    budget = irn ** 2 - fl
    if np.any(budget <= 0):
        k = int(np.argmax((budget <= 0).ravel()))
        raise FlickerFloor(f"flicker {np.sqrt(fl.ravel()[k]) * 1e9:.4g} nV/rtHz reaches the noise target "
                           f"{irn.ravel()[k] * 1e9:.4g} nV/rtHz: below the flicker floor")
    a = 3.0 * budget
    b, c = thermal_coeffs(gm_l_s, temp_k, g_i, g_l)
    return (b + np.sqrt(b * b + 4.0 * a * c)) / (2.0 * a)


def ad(gm_i_s, gds_i_s, gds_l_s):
    """Eq. 6.3: Ad = gmi / (gdi + gdl) (V/V)."""
    return np.asarray(gm_i_s) / (np.asarray(gds_i_s) + np.asarray(gds_l_s))


# ---------------------------------------------------------------- 6.4 to 6.8: the constant-power line

def gain_constant_g(kn, l_i_m, dxd_n, l_l_m, dxd_p):
    """Eq. 6.6: G = 2 sqrt(kn / Li) / ((1/Li) dxd_n + (1/Ll) dxd_p), kn in A/V^2, L in m, dxd in m/V; G in
    sqrt(A/m), so that Ad = G sqrt(Wi / Iref) is a plain number."""
    return 2.0 * np.sqrt(np.asarray(kn) / l_i_m) / (np.asarray(dxd_n) / l_i_m + np.asarray(dxd_p) / l_l_m)


def ad_on_plane(g_const, w_i_m, i_ref_a):
    """Eq. 6.5: Ad = G sqrt(Wi) / sqrt(Iref)."""
    return np.asarray(g_const) * np.sqrt(w_i_m) / np.sqrt(i_ref_a)


def sqrt_iref_line(g_const, ad_, sqrt_w_i):
    """Eq. 6.7: sqrt(Iref) = (G / Ad) sqrt(Wi): the constant-Ad line of Fig. 6.1's plane."""
    return np.asarray(g_const) / np.asarray(ad_) * np.asarray(sqrt_w_i)


def w_at_point_a(g_const, ad_, i_ref_a):
    """Eq. 6.7 solved for Wi at a frozen Iref (point A of Fig. 6.1): Wi = (Ad sqrt(Iref) / G)^2 (m)."""
    return (np.asarray(ad_) * np.sqrt(i_ref_a) / np.asarray(g_const)) ** 2


def gm_square_law(kn, w_i_m, l_i_m, i_ref_a):
    """Eq. 6.8 in the form of eqs. 6.4 and 6.10: gmi = sqrt(kn (W/L)_i Iref) (S), Iref the tail current.

    (The printed eq. 6.8 reads sqrt(2 (kn/Li) sqrt(Wi) sqrt(Iref)), which is not dimensionally a
    transconductance; the numerator of eq. 6.4 is used.)
    """
    return np.sqrt(np.asarray(kn) * np.asarray(w_i_m) / l_i_m * np.asarray(i_ref_a))


# ---------------------------------------------------------------- 6.10 to 6.13: Ad*UGB

def ad_ugb_hz(kn, w_i_m, l_i_m, dxd_n, l_l_m, dxd_p, c_f):
    """Eq. 6.12 in SI: Ad*UGB = kn / (pi C) * (Wi / Li) / ((1/Li) dxd_n + (1/Ll) dxd_p) (Hz).

    kn in A/V^2 (gm^2 = kn (W/L) Io, eq. 6.10), W and L in m, dxd/dVDS in m/V, C in F. With C = Cdi + Cdl + CL
    this is the loaded bound of eqs. 6.35 to 6.37.
    """
    return (np.asarray(kn) / (math.pi * np.asarray(c_f)) * np.asarray(w_i_m) / l_i_m
            / (np.asarray(dxd_n) / l_i_m + np.asarray(dxd_p) / l_l_m))


def ad_ugb_printed(kn, w_i_um, l_i, l_l, c_f):
    """Eq. 6.13 as printed: 10 kn Wi / (pi CL) (1 + Li / (2 Ll))^-1, kn in A/V^2, Wi in um, C in F (Hz).

    The "10" carries units: it is 1/(dxd/dVDS)_n = 10 V/um of the thesis's 1.2 um process (section 3.3.3,
    (dxd/dVDS)_n = 0.1 um/V, (dxd/dVDS)_p = 0.05 um/V), so Wi must be in um. Only for the thesis's numbers.
    """
    return 10.0 * np.asarray(kn) * np.asarray(w_i_um) / (math.pi * np.asarray(c_f)) / (1.0 + l_i / (2.0 * l_l))


# ---------------------------------------------------------------- 6.14 to 6.30: drain junction capacitance

def built_in_v(n_a_m3, n_d_m3, n_i_m3, temp_k):
    """Eq. 6.19: phi0 = VT ln(NA ND / ni^2) (V)."""
    return K_B * temp_k / Q_E * np.log(np.asarray(n_a_m3) * np.asarray(n_d_m3) / np.asarray(n_i_m3) ** 2)


def cj0_step(k_s, n_d_m3, phi0_v):
    """Eq. 6.18: Cj0 = sqrt(q Ks eps0 ND / (2 phi0)) (F/m^2), one-sided step junction."""
    return np.sqrt(Q_E * k_s * EPS0 * np.asarray(n_d_m3) / (2.0 * np.asarray(phi0_v)))


def c_junction(c0, v_db, phi0_v):
    """Eqs. 6.17 and 6.21: C = C0 / sqrt(1 + VDB / phi0), per area (Cjd) or per length (Cj-sw)."""
    return np.asarray(c0) / np.sqrt(1.0 + np.asarray(v_db) / np.asarray(phi0_v))


def c_db(area_m2, c_jd, perim_m, c_jsw):
    """Eqs. 6.15, 6.16, 6.20, 6.22: Cdb = Ad Cjd + Pd Cj-sw (F)."""
    return np.asarray(area_m2) * np.asarray(c_jd) + np.asarray(perim_m) * np.asarray(c_jsw)


def c_db_device(w_m, l_d_m, c_jd, c_jsw):
    """Eqs. 6.23 and 6.24: Cdb = (W Ld) Cjd + (W + 2 Ld) Cj-sw, Ld the drain extension past the gate (F)."""
    return c_db(np.asarray(w_m) * l_d_m, c_jd, np.asarray(w_m) + 2.0 * l_d_m, c_jsw)


def c_out_unloaded_printed(w_i, lam, c_jd, c_jsw):
    """Eq. 6.28: CL = (Wi + 2 lambda) 4 lambda Cjd + (Wi + 18 lambda) Cj-sw, drain extension 4 lambda (6.25) and
    a load of width 2 lambda (6.27); lengths in one unit, Cjd per that unit squared, Cj-sw per that unit."""
    return (np.asarray(w_i) + 2.0 * lam) * 4.0 * lam * c_jd + (np.asarray(w_i) + 18.0 * lam) * c_jsw


def c_out_wide_printed(w_i, lam, c_jd, c_jsw):
    """Eqs. 6.29 and 6.30: Wi [4 lambda Cjd + (1 + 18 lambda / Wi) Cj-sw], for Wi >> 2 lambda."""
    return np.asarray(w_i) * (4.0 * lam * c_jd + (1.0 + 18.0 * lam / np.asarray(w_i)) * c_jsw)


def ad_ugb_bound_printed(kn, w_i_um, lam_um, c_jd, c_jsw, l_i, l_l, form="6.31"):
    """Eqs. 6.31 to 6.34 as printed, the thesis's units: kn in A/V^2, lengths in um, Cjd in F/um^2, Cj-sw in
    F/um; the "10" is 10 V/um (see ad_ugb_printed). form "6.31" keeps 18 lambda / Wi, "6.32" drops it,
    "6.33" also drops Li / (2 Ll), "6.34" takes Li = Ll (20 kn / (3 pi [...]))."""
    c = 4.0 * lam_um * c_jd
    if form == "6.31":
        return 10.0 * kn / (math.pi * (c + (1.0 + 18.0 * lam_um / w_i_um) * c_jsw)) / (1.0 + l_i / (2.0 * l_l))
    if form == "6.32":
        return 10.0 * kn / (math.pi * (c + c_jsw)) / (1.0 + l_i / (2.0 * l_l))
    if form == "6.33":
        return 10.0 * kn / (math.pi * (c + c_jsw))
    if form == "6.34":
        return 20.0 * kn / (3.0 * math.pi * (c + c_jsw))
    raise ValueError(f"form {form!r} is not one of 6.31, 6.32, 6.33, 6.34")


# ---------------------------------------------------------------- 6.35 to 6.38: the external load

def load_factor(c_di_f, c_dl_f, c_l_f):
    """Eq. 6.38: f_load = 1 / (1 + CL / (Cdi + Cdl))."""
    return 1.0 / (1.0 + np.asarray(c_l_f) / (np.asarray(c_di_f) + np.asarray(c_dl_f)))


def ad_ugb_loaded(ad_ugb_unloaded, c_di_f, c_dl_f, c_l_f):
    """Eqs. 6.35 to 6.37: (Ad*UGB)_loaded = f_load (Ad*UGB), the unloaded product taken into Cdi + Cdl."""
    return np.asarray(ad_ugb_unloaded) * load_factor(c_di_f, c_dl_f, c_l_f)
