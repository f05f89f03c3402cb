"""The loaded Ad*UGB bound of the thesis, section 6.5, on SKY130 data (`tensyn bound SPEC.toml`).

Eq. 6.12 in SI (`thesis.ad_ugb_hz`) at every point of the constant-power line (the specification's power,
every (Li, Ll) of the grid, every pair width), with kn and the channel-length modulation taken from the tables
at that point's bias, in the thesis's own terms:
  kn = gmi^2 Li / (Wi Io)            (eq. 6.10, Io the tail current)
  (dxd/dVDS)_n = 2 Li gdi / Io,  (dxd/dVDS)_p = 2 Ll gdl / Io     (gd = (Io/2)(1/L)(dxd/dVDS), eq. 6.11)
and C = Cdi + Cdl + CL: each drain's junction from the model card on the generator's fingers and its gate-drain
capacitance from the tables, in place of the 4-lambda extension of eqs. 6.23 to 6.27; with CL it is the loaded
product of eqs. 6.35 to 6.37 (f_load of eq. 6.38 is printed beside it). The bound is the greatest such product
over the points where every device is in saturation at vcm; a specification asking more is beyond it.
"""
from tensyn import stage, tables


def bound(env, i_tail):
    """The greatest loaded Ad*UGB (Hz) at i_tail over (Li, Ll) and Wi, with where it is; None if no point
    (computed by stage.ad_ugb_bound, which the sizing calls to name a refusal past the bound)."""
    return stage.ad_ugb_bound(env, i_tail)


def report(s, root=tables.ROOT):
    """(bound dict, requested Ad*UGB in Hz) of a checked specification at its power, nominal table set."""
    env = stage.Env(tables.load(s["corner"], s["temp_c"], root), s)
    i_tail = stage.tail_current_max(s)
    if i_tail <= 0:
        raise stage.Refused("power", f"power_uw = {s['power_uw']:g} leaves no current for the stage")
    return bound(env, i_tail), s["ad"] * s["ugb_mhz"] * 1e6, i_tail


def lines(b, requested, i_tail):
    """The report as 'name = number' lines."""
    if b is None:
        return [f"tail_ua = {i_tail * 1e6:.6g}", "bound: no point of the constant-power line lies in the tables "
                                                  "with every device in saturation"]
    return [
        f"tail_ua = {i_tail * 1e6:.6g}",
        f"bound_ad_ugb_mhz = {b['ad_ugb_hz'] / 1e6:.6g}",
        f"requested_ad_ugb_mhz = {requested / 1e6:.6g}",
        f"ratio = {requested / b['ad_ugb_hz']:.6g}",
        f"at Li = {b['l_i']:g} um, Ll = {b['l_l']:g} um, Wi = {2 * b['nf_i']} um: kn = {b['kn'] * 1e6:.4g} uA/V^2, "
        f"(dxd/dVDS)_n = {b['dxd_n'] * 1e9:.4g} nm/V, (dxd/dVDS)_p = {b['dxd_p'] * 1e9:.4g} nm/V, "
        f"Cdi + Cdl = {(b['c_di'] + b['c_dl']) * 1e15:.4g} fF, f_load = {b['f_load']:.4g} (eq. 6.38)",
    ]
