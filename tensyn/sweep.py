"""The gm/ID sweep: one table set per (corner, temperature), in the stored format of `tensyn/tables.py`.

## Runs

One ngspice process per (corner, temperature, device), devices nfet_01v8, pfet_01v8 and pfet_01v8_lvt, in
its own folder `build/runs/tables/<set>/<device>/`, one thread, the kit's combined library loaded once
(`tensyn.ngspice.run_raw`); `python -m tensyn.sweep --all --jobs 4` builds all 15 sets, four at a time.
The device is one finger, nf = 1, W = FINGER_W_UM, AD = AS = PD = PS = 0 (the kit subcircuit's defaults: the
tables keep intrinsic quantities; junction capacitance is computed elsewhere for the drawn geometry). Its
`.control` section, for each L of the device's axis (`tables.l_axis`: the whole grid, but 0.35 um up for
pfet_01v8_lvt, whose kit bins start there): `alterparam lx=L`, `reset`, `save` of the device parameters
again (after `reset` a saved device parameter holds one point only), then for each VSB an `alter` of the bulk
source and one DC double sweep (VGS inner, VDS outer) appended to one raw file with `write`; then the noise
points of that L. Python reads the raw file with spicelib's RawRead, checks the swept voltages against the
axes, and deletes it. res_xhigh_po has a process of its own a set (`res_deck`).

Stored values are float32 rounded to MANTISSA_BITS = 14 mantissa bits (relative error at most 3.1e-5, under
ngspice's reltol of 1e-3): it makes the compressed files 40% smaller (18 MB a set of two devices instead of
29 MB; 24 MB a set of the three).

Bias of the nfet: source 0, gate +VGS, drain +VDS, bulk -VSB. Of the pfets: source 0, gate -VSG, drain -VSD,
bulk +VBS. Every axis and quantity is stored as a magnitude. pfet_01v8_lvt is swept as pfet_01v8 is (same
axes, same noise sub-grid), at its own L axis.

## What ngspice-45 gives (BSIM4v5; signs counted in every set's manifest, `python -m tensyn.sweep --signs`)

- `id`, `gm`, `gds`, `gmbs`, `vdsat` are never negative for any device over the whole sweep in all 15 sets
  (the pfets are reported in the n-type-equivalent sense); they are stored as |value|. `vth` is stored as
  reported, in that sense: positive for nfet_01v8 and pfet_01v8 everywhere, and for pfet_01v8_lvt but at
  ff 125 C (L 0.35 um, about -0.034 V) and fs 125 C (L 0.35 and 0.5 um, about -0.10 and -0.012 V), where the
  kit's lvt pfet conducts at VSG = 0 (a magnitude would fold it; counts in the manifest's signs).
- `cgg`, `cgs`, `cgd` are intrinsic only and signed as derivatives of the gate charge: cgs = dQg/dVs
  (negative), cgd = dQg/dVd (about zero in saturation, negative in triode). The overlaps are separate
  (`cgso`, `cgdo`, bias dependent; `cgbo`). Stored: cgg_f = cgg + cgso + cgdo + cgbo, cgs_f = cgso - cgs,
  cgd_f = cgdo - cgd. Checked against AC gate currents at nfet L = 0.5 um, VGS = 0.8 V, VDS = 0.9 V: Cgd
  equal, Cgg and Cgs 0.4% and 0.6% lower in the AC run, which sees the external source node through the
  finger's series resistance (about gm*Rs).
- The pfet at L = 0.15 um in strong inversion and saturation has intrinsic cgd about +cgdo or more, so its
  total Cgd is about zero or negative there: at tt 27 C, VSG 1.3 V, VSD 1.7 V, VBS 0 the AC run gives
  +9e-18 F against Cgs 1.6e-15 F; at ff (all three temperatures), VSG 1.29 V, VSD 1.8 V, VBS 0.6 V it
  gives -5.0e-17 F (the sum of the reported parameters -6.1e-17 F). The model's Cgd is negative there.
  The worst sums were -0.7% of cgg at tt 27 C and -2.7% at ff. A sum below zero by at most CAP_NEG_TOL
  (5%) of cgg is stored as 0, counted with its worst share in the manifest
  (`built.signs_neg_pos.<device>.clipped_to_zero`); more is an error.
- The quantities are those of the BSIM4 instance, whose internal nodes sit behind the kit's nrd/nrs
  resistances; the axes are terminal voltages (at 1 mA a finger the source drop is tens of mV).

## Noise

At each L, for each VDS of NOISE_VDS_V and each VSB of NOISE_VSB_V (magnitudes for the pfets, as the DC axes):
VGS = vth(L, VDS, VSB) + NOISE_VTH_OFFSETS_V (vth as BSIM4 reports it, signed, from an op after the drain and
bulk are set to that bias), weak to strong inversion, clipped to VGS_V's ends so that the k-th of the nN points
stays at least k * NOISE_EDGE_STEP_V (25 mV) above the axis's start and (nN - 1 - k) steps below its end: the
points stay apart where vth is near an end or below 0. That happens for pfet_01v8_lvt (at VSD 0.9 V its vth is
-34 mV at ff 125 C, L 0.35 um, -100 and -12 mV at fs 125 C, L 0.35 and 0.5 um, 83 mV at tt 125 C, L 0.35 um; a
plain clip to 0 V merged points there) and for pfet_01v8 at L 0.15 um at tt, ff and fs 125 C (vth down to
0.27 V); nfet_01v8 never comes within 25 mV of either end. At each point an `op` (ID, gm) and one `.noise`
(`dec 1` from 10 Hz to 10 MHz, read at NOISE_F_HZ; one analysis a frequency if they were not decades): the
output is a CCVS of 1 ohm on the current of the drain source, so onoise is the short-circuit drain-current noise
in A/rtHz and no resistor adds noise. Each point is fitted to S_id(f) = (8/3) k T g gm + K / f**alpha (fit_noise:
alpha on a grid with non-negative least squares in g and K on relative errors, then a bounded least-squares
polish on log S).

The deepest offset, vth - 0.4 V, brings the sub-grid's greatest gm/ID within 2% of the DC tables' for nfet_01v8 and
pfet_01v8_lvt. Deeper points do not fit: under about 1 pA a finger the drain noise at 10 MHz is that of the drain
resistance and the body resistors, rising with frequency, which the two terms of the fit cannot follow (pfet_01v8,
L 0.5 um, VSG 0.1 V, tt 27 C: 1.7e-33 A^2/Hz, rd 89% of it in ngspice's per-source noise, the channel 4e-7; with
offsets down to vth - 0.9 V the fits missed by a factor of up to 4700 at tt 27 C). Two consequences: at -40 C the
point at vth - 0.4 V of the longest L (nfet_01v8 2 um up, pfet_01v8_lvt 3 and 4 um) sits under 1 pA and its fit
misses by up to 52%; and pfet_01v8, whose weak-inversion gm/ID peaks only under 0.2 nA a finger (under 6 pA from L
0.25 um up), keeps a sub-grid that tops out 10 to 44% under its DC peak (tt 27 C).

## RES: res_xhigh_po

The kit subcircuits sky130_fd_pr__res_xhigh_po_0p35/_0p69/_1p41 at lengths RES_LENGTHS_UM, RES_V across
each, substrate at 0: R = V/I, fitted as R = rsh * L/W + 2 * rhead in drawn L and W. The kit's model is
linear in L (leff = L - 0.0592 um), so rhead is an end correction and comes out negative at 0.35 and 0.69 um
(-106.7 and -1.8 ohm at tt 27 C).

In ngspice-45 the body has no temperature coefficient: its `r=` expression depends on v(t1,t2), and such a
resistor ignores its model's tc1/tc2 (the card's resbody has tc1 = -2.47e-3/K). Only the heads (reshead,
tc1 = -4.3e-4/K) move: 100 um of res_xhigh_po_0p35 reads 737.37, 737.38 and 737.34 kohm at -40, 27 and
125 C. The tables hold what ngspice simulates: rsh is the same at every temperature, rhead moves.

Beside it each set holds the card's body coefficients, read from the model files the manifest hashes
(`card_res_tc`): `.model resbody` inside `.subckt sky130_fd_pr__res_xhigh_po`, its tc1, tc2 and tnom evaluated
with the corner's `.param`s (the corner's section of the library, then the files it loads). The evaluator
(`card_value`) takes numbers (SPICE scale suffixes too), + - * /, parentheses, braces and named params; the
kit's Monte Carlo draws GAUSS()/AGAUSS() only where a factor of exactly 0 multiplies them (MC_PR_SWITCH = 0 at
the five corners). Anything else, a name no file defines, a name defined twice differently, or a missing
subckt, model or coefficient raises CardError naming the file and line. At all five corners: tc1 =
-1.47e-3 - 5e-7 * 2000 = -2.47e-3 /K, tc2 = 2.7e-6 /K^2, tnom = 25 C.
"""
import argparse
import json
import os
import re
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from tensyn import ngspice, tables

K_B = 1.380649e-23
NOISE_VDS_V = (0.3, 0.6, 0.9, 1.2)
NOISE_VSB_V = (0.0, 0.2, 0.4)
NOISE_VTH_OFFSETS_V = (-0.4, -0.3, -0.25, -0.2, -0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5)
NOISE_EDGE_STEP_V = 0.025      # least spacing of the noise points that the clip to the VGS axis's ends moves
RES_LENGTHS_UM = (2.0, 6.0, 18.0)
RES_V = 0.1
RUNS = Path("build/runs/tables")
PARAMS = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo")
RAW = "dc.raw"
MANTISSA_BITS = 14      # stored values rounded to this many float32 mantissa bits (relative 2**-15 at most)
CAP_NEG_TOL = 0.05      # a summed capacitance below zero by at most this share of cgg is stored as 0
ALPHA_GRID = np.round(np.arange(0.3, 2.0001, 0.02), 6)    # start of the fit; polished after


class SweepError(RuntimeError):
    """A sweep whose output is not what was asked (axes, counts, values)."""


class CardError(SweepError):
    """A kit model card that cannot be read as asked: names the file and line."""


# --- decks ---------------------------------------------------------------------------------------------------

def _sign(device):
    if device not in tables.DEVICES:
        raise SweepError(f"device {device!r} is not one of {tables.DEVICES}")
    return 1.0 if device.startswith("n") else -1.0


def _step(axis, name):
    axis = np.asarray(axis, float)
    if axis.size < 2:
        raise SweepError(f"axis {name} needs at least 2 points, has {axis.size}")
    step = axis[1] - axis[0]
    if step <= 0 or not np.allclose(np.diff(axis), step, rtol=0, atol=1e-9):
        raise SweepError(f"axis {name} is not evenly spaced and rising")
    return axis[0], axis[-1], step


def instance(device):
    """The BSIM4 instance inside the kit subcircuit X1, as ngspice names it."""
    return f"m.x1.m{tables.MODEL_OF[device]}"


def res_lines():
    """DUT lines and figure names of the resistor bench: each width of RES_WIDTHS_UM at each length."""
    dut, figs = [], []
    for i, w in enumerate(tables.RES_WIDTHS_UM):
        sub = f"sky130_fd_pr__res_xhigh_po_{w:.2f}".replace(".", "p")
        for j, l_um in enumerate(RES_LENGTHS_UM):
            dut.append(f"vr{i}{j} r{i}{j} 0 {RES_V:g}")
            dut.append(f"xr{i}{j} r{i}{j} 0 0 {sub} l={l_um:g}")
            figs.append(f"res_w{i}_l{j}_a")
    return dut, figs


def res_control():
    lines = ["op"]
    for i in range(len(tables.RES_WIDTHS_UM)):
        for j in range(len(RES_LENGTHS_UM)):
            lines += [f"let ir = -i(vr{i}{j})", f'echo "res_w{i}_l{j}_a = $&ir"']
    lines.append("destroy all")
    return lines


def noise_prefix(i, j, b, k):
    """Figure prefix of noise point k at L index i, VDS index j and VSB index b of the sub-grid."""
    return f"nz_l{i}_d{j}_b{b}_p{k}"


def noise_figures(n_l):
    figs = []
    for i in range(n_l):
        for j in range(len(NOISE_VDS_V)):
            for b in range(len(NOISE_VSB_V)):
                for k in range(len(NOISE_VTH_OFFSETS_V)):
                    p = noise_prefix(i, j, b, k)
                    figs += [f"{p}_vgs_v", f"{p}_id_a", f"{p}_gm_s"]
                    figs += [f"{p}_{q}{n}" for n in range(len(tables.NOISE_F_HZ)) for q in ("f", "hz")]
    return figs


def _decades(f_hz):
    """Indices of f_hz on one `dec 1` sweep from min to max, or None when they are not all powers of ten."""
    e = np.log10(np.asarray(f_hz, float))
    if not np.allclose(e, np.round(e), rtol=0, atol=1e-12):
        return None
    return [int(round(x - e.min())) for x in e]


def noise_control(prefix):
    """Noise lines of one bias point: one `dec 1` analysis when NOISE_F_HZ are decades, else one a frequency.
    Echoes `<prefix>_f<j>` (A/rtHz) and `<prefix>_hz<j>` to check the frequency. Every plot is destroyed before
    (the op of the point) and after, so the spectrum is always in plot noise1."""
    f = [float(x) for x in tables.NOISE_F_HZ]
    idx = _decades(f)
    lines = []
    if idx is not None:
        lines += [f"noise v(nout) vg dec 1 {min(f):g} {max(f):g}"]
        for j, n in enumerate(idx):
            lines += [f"let sn = noise1.onoise_spectrum[{n}]", f"let fn = noise1.frequency[{n}]",
                      f'echo "{prefix}_f{j} = $&sn"', f'echo "{prefix}_hz{j} = $&fn"']
        return lines + ["destroy all"]
    for j, f_hz in enumerate(f):
        lines += [f"noise v(nout) vg lin 1 {f_hz:g} {f_hz:g}", "let sn = onoise_spectrum", "let fn = frequency",
                  f'echo "{prefix}_f{j} = $&sn"', f'echo "{prefix}_hz{j} = $&fn"', "destroy all"]
    return lines


def mos_deck(device, corner, temp_c):
    """The sweep deck of one device at one corner and temperature; returns (text, figure names)."""
    s = _sign(device)
    model = tables.MODEL_OF[device]
    inst = instance(device)
    g0, g1, gs = _step(tables.VGS_V, "vgs_v")
    d0, d1, ds = _step(tables.VDS_V, "vds_v")
    l_grid = list(tables.l_axis(device))
    vgs_lo, vgs_hi = float(tables.VGS_V[0]), float(tables.VGS_V[-1])
    offs, n_n, step = np.asarray(NOISE_VTH_OFFSETS_V, float), len(NOISE_VTH_OFFSETS_V), NOISE_EDGE_STEP_V
    if np.any(np.diff(offs) < step - 1e-12) or (n_n - 1) * step > vgs_hi - vgs_lo:
        raise SweepError(f"noise offsets {offs.tolist()} V must rise by at least {step:g} V a point and fit the "
                         f"VGS axis {vgs_lo:g} to {vgs_hi:g} V")
    lines = [f"tensyn table sweep: {model}, one finger W = {tables.FINGER_W_UM:g} um, {corner}, {temp_c:g} C",
             "* Include", *ngspice.header(corner, temp_c),
             "* Parameters", f".param lx={l_grid[0]:g}",
             "* Force",
             f"vg g 0 0 ac 1", f"vd d 0 {s * NOISE_VDS_V[0]:g}", "vb b 0 0",
             "hout nout 0 vd 1",
             "* DUT",
             f"X1 d g 0 b {model} l={{lx}} w={tables.FINGER_W_UM:g} nf=1"]
    figs = []
    lines += ["* Measures: dc plots appended to " + RAW + "; noise points echoed as 'name = number'",
              "* Control", ".control", "set filetype=binary", "set appendwrite"]
    vecs = ["v(g)", "v(d)", "v(b)"] + [f"@{inst}[{p}]" for p in PARAMS]
    for i, l_um in enumerate(l_grid):
        # after `reset` a device's saved parameters must be saved again (else they hold one point)
        lines += [f"* L = {l_um:g} um", f"alterparam lx={l_um:g}", "reset", "delete all", "save " + " ".join(vecs)]
        for vsb in tables.VSB_V:
            lines += [f"alter vb dc={-s * float(vsb):g}",
                      f"dc vg {s * g0:g} {s * g1:g} {s * gs:g} vd {s * d0:g} {s * d1:g} {s * ds:g}",
                      f"write {RAW} " + " ".join(vecs), "destroy all"]
        lines += [f"* noise at L = {l_um:g} um: each VDS and VSB of the sub-grid, VGS = vth + offsets", "delete all"]
        for j, vds in enumerate(NOISE_VDS_V):
            for b, vsb in enumerate(NOISE_VSB_V):
                # vth at this VDS and VSB, signed in the n-type sense
                lines += [f"alter vb dc={-s * vsb:g}", f"alter vd dc={s * vds:g}", f"alter vg dc={s * 0.6:g}", "op",
                          f"let vt = @{inst}[vth]", 'set vtl = "$&vt"', "destroy all"]
                for k, off in enumerate(NOISE_VTH_OFFSETS_V):
                    p = noise_prefix(i, j, b, k)
                    floor, ceil = round(vgs_lo + k * step, 9), round(vgs_hi - (n_n - 1 - k) * step, 9)
                    lines += [f"let vgm = $vtl {'-' if off < 0 else '+'} {abs(off):g}",
                              f"if vgm > {ceil:g}", f"let vgm = {ceil:g}", "end",
                              f"if vgm < {floor:g}", f"let vgm = {floor:g}", "end",
                              f"let vgn = {s:g} * vgm", "alter vg dc=$&vgn", "op",
                              "let vgq = abs(v(g))", f"let idq = abs(@{inst}[id])", f"let gmq = abs(@{inst}[gm])",
                              f'echo "{p}_vgs_v = $&vgq"', f'echo "{p}_id_a = $&idq"', f'echo "{p}_gm_s = $&gmq"',
                              "destroy all"]
                    lines += noise_control(p)
    figs += noise_figures(len(l_grid))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), figs


def res_deck(corner, temp_c):
    """The res_xhigh_po deck of a set: its own process (with the resistors in the device decks, every DC point
    of the MOS sweep also solved them and the nfet process took 160 s instead of 15 s at tt 27 C)."""
    dut, figs = res_lines()
    lines = [f"tensyn res_xhigh_po characterisation, {corner}, {temp_c:g} C",
             "* Include", *ngspice.header(corner, temp_c),
             "* Force and DUT: RES_V across each resistor", *dut,
             "* Control", ".control", *res_control(), ".endc", ".end", ""]
    return "\n".join(lines), figs


# --- reading ---------------------------------------------------------------------------------------------------

def read_dc(plots, device):
    """The DC plots of one device run as the stored arrays, shape (nL, nVSB, nVDS, nVGS), checked on the axes."""
    s = _sign(device)
    inst = instance(device)
    l_grid = tables.l_axis(device)
    n_l, n_b = len(l_grid), len(tables.VSB_V)
    n_d, n_g = len(tables.VDS_V), len(tables.VGS_V)
    if len(plots) != n_l * n_b:
        raise SweepError(f"{device}: {len(plots)} DC plots in {RAW}, expected {n_l} L x {n_b} VSB = {n_l * n_b}")
    raw = {p: np.empty((n_l, n_b, n_d, n_g)) for p in PARAMS}
    for k, plot in enumerate(plots):
        il, ib = divmod(k, n_b)
        where = f"{device} L = {l_grid[il]} um, VSB = {tables.VSB_V[ib]} V"
        for name in ("v(g)", "v(d)", "v(b)", *(f"@{inst}[{p}]" for p in PARAMS)):
            if name not in plot:
                raise SweepError(f"{where}: vector {name} missing from {RAW}")
            if plot[name].size != n_d * n_g:
                raise SweepError(f"{where}: {name} has {plot[name].size} points, expected {n_d} x {n_g}")
        vg = (s * plot["v(g)"]).reshape(n_d, n_g)
        vd = (s * plot["v(d)"]).reshape(n_d, n_g)
        if not np.allclose(vg, tables.VGS_V[None, :], rtol=0, atol=1e-6):
            raise SweepError(f"{where}: swept gate voltages are not the VGS axis")
        if not np.allclose(vd, tables.VDS_V[:, None], rtol=0, atol=1e-6):
            raise SweepError(f"{where}: swept drain voltages are not the VDS axis")
        if not np.allclose(-s * plot["v(b)"], tables.VSB_V[ib], rtol=0, atol=1e-9):
            raise SweepError(f"{where}: bulk voltage is not -VSB")
        for p in PARAMS:
            raw[p][il, ib] = plot[f"@{inst}[{p}]"].reshape(n_d, n_g)
    out = {"l_um": np.array(l_grid, float), "vsb_v": np.asarray(tables.VSB_V, float),
           "vds_v": np.asarray(tables.VDS_V, float), "vgs_v": np.asarray(tables.VGS_V, float),
           "id_a": np.abs(raw["id"]), "gm_s": np.abs(raw["gm"]), "gds_s": np.abs(raw["gds"]),
           "gmb_s": np.abs(raw["gmbs"]),
           "cgg_f": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
           "cgs_f": raw["cgso"] - raw["cgs"], "cgd_f": raw["cgdo"] - raw["cgd"],
           "vth_v": raw["vth"], "vdsat_v": np.abs(raw["vdsat"])}          # vth signed: see the docstring
    clipped = {}
    for key in ("cgg_f", "cgs_f", "cgd_f"):
        neg = out[key] < 0
        if (out[key] < -CAP_NEG_TOL * out["cgg_f"]).any():
            k = np.unravel_index(np.argmin(out[key] / out["cgg_f"]), out[key].shape)
            raise SweepError(f"{device}: {key} (intrinsic plus overlap) is negative beyond {CAP_NEG_TOL:.0%} of "
                             f"cgg at index {tuple(int(x) for x in k)}: {out[key][k]:.3e} F")
        clipped[key] = int(neg.sum())
        clipped[key + "_worst_share_of_cgg"] = round(float(max(0.0, np.max(-out[key] / out["cgg_f"]))), 5)
        out[key] = np.where(neg, 0.0, out[key])
    if (out["id_a"] <= 0).any():
        raise SweepError(f"{device}: ID is zero at {int((out['id_a'] <= 0).sum())} points")
    for key in tables.QUANTITIES:
        out[key] = round_mantissa(out[key])
    signs = {p: [int((raw[p] < 0).sum()), int((raw[p] > 0).sum())] for p in PARAMS}
    signs["clipped_to_zero"] = clipped
    return out, signs


def round_mantissa(a, bits=MANTISSA_BITS):
    """float32 copy of `a` rounded to `bits` mantissa bits (to nearest, ties away from zero).

    The dropped bits are below ngspice's own accuracy (reltol 1e-3) and only cost space: at 14 bits a set of
    two devices takes 18 MB instead of 29 MB of compressed npz (three: 24 MB), so 15 sets (355 MB) stay under the
    500 MB budget of the build folder.
    """
    out = np.array(a, dtype=np.float32)
    if not np.isfinite(out).all():
        raise SweepError("round_mantissa: values that are not numbers")
    drop = 23 - int(bits)
    if not 0 < drop < 23:
        raise SweepError(f"round_mantissa: bits must be 1 to 22, not {bits}")
    u = out.view(np.uint32)
    u[...] = ((u + np.uint32(1 << (drop - 1))) >> np.uint32(drop)) << np.uint32(drop)
    return out


def fit_noise(f_hz, sid_a2hz, gm_s, temp_c):
    """Fit S_id(f) = (8/3) k T g gm + K / f**alpha to the densities of one point.

    Returns (g, K, alpha, worst relative error of the fit over the frequencies). Raises SweepError on
    densities that are not positive numbers or on fewer than three frequencies.
    """
    f = np.asarray(f_hz, float)
    s = np.asarray(sid_a2hz, float)
    if f.size < 3 or s.shape != f.shape:
        raise SweepError(f"noise fit needs one density at each of 3 or more frequencies, got {s.shape} {f.shape}")
    if not (np.isfinite(s).all() and (s > 0).all()) or not np.isfinite(gm_s) or gm_s <= 0:
        raise SweepError(f"noise fit: densities {s.tolist()} and gm {gm_s} must be positive numbers")
    th = 8.0 / 3.0 * K_B * (temp_c + 273.15) * gm_s
    g, k = _nnls_pair(th / s, f[None, :] ** -ALPHA_GRID[:, None] / s)
    with np.errstate(divide="ignore"):
        err = np.sum(np.log((th * g[:, None] + k[:, None] * f ** -ALPHA_GRID[:, None]) / s) ** 2, axis=1)
    err[(g <= 0) & (k <= 0)] = np.inf
    best = int(np.argmin(err))
    g, k, a = float(g[best]), float(k[best]), float(ALPHA_GRID[best])
    scale = float(np.max(s * f ** a))
    log_f = np.log(f)

    def res(x):
        return np.log((th * x[0] + x[1] * scale * f ** -x[2]) / s)

    def jac(x):
        flicker = scale * f ** -x[2]
        model = th * x[0] + x[1] * flicker
        return np.column_stack([th / model, flicker / model, -x[1] * flicker * log_f / model])

    x0 = np.array([max(g, 1e-6), max(k / scale, 1e-12), a])
    sol = least_squares(res, x0, jac=jac, bounds=([0.0, 0.0, ALPHA_GRID[0]], [np.inf, np.inf, ALPHA_GRID[-1]]),
                        x_scale="jac", xtol=1e-12, ftol=1e-12, max_nfev=200)
    g, k, a = float(sol.x[0]), float(sol.x[1] * scale), float(sol.x[2])
    model = th * g + k * f ** -a
    return g, k, a, float(np.max(np.abs(model / s - 1)))


def _nnls_pair(u, v):
    """Least squares of u g + v k = 1 with g, k >= 0, for one column u (nF,) and each row of v (nA, nF).

    With two unknowns the optimum is the free solution when both are non-negative, else the better of the
    two one-column solutions: the same answer as scipy's nnls, for every row at once.
    """
    uu, uv, vv = u @ u, v @ u, np.sum(v * v, axis=1)
    u1, v1 = np.sum(u), np.sum(v, axis=1)
    det = uu * vv - uv * uv
    with np.errstate(divide="ignore", invalid="ignore"):
        g = np.where(det > 0, (vv * u1 - uv * v1) / det, -1.0)
        k = np.where(det > 0, (uu * v1 - uv * u1) / det, -1.0)
    free = (g >= 0) & (k >= 0)
    g_only, k_only = max(u1 / uu, 0.0), np.maximum(v1 / vv, 0.0)
    res_g = np.sum((u * g_only - 1) ** 2)
    res_k = np.sum((v * k_only[:, None] - 1) ** 2, axis=1)
    pick_g = res_g <= res_k
    g = np.where(free, g, np.where(pick_g, g_only, 0.0))
    k = np.where(free, k, np.where(pick_g, 0.0, k_only))
    return g, k


def read_noise(figs, temp_c, l_grid=None):
    """The noise sub-grid from the echoed figures of one run, fitted; l_grid is the run's L axis (default the
    whole grid). Returns (arrays, worst relative error of the fits)."""
    l_grid = tuple(tables.L_GRID_UM) if l_grid is None else tuple(l_grid)
    n_l, n_d, n_b = len(l_grid), len(NOISE_VDS_V), len(NOISE_VSB_V)
    n_n, n_f = len(NOISE_VTH_OFFSETS_V), len(tables.NOISE_F_HZ)
    out = {k: np.empty((n_l, n_d, n_b, n_n)) for k in ("noise_vgs_v", "noise_id_a", "noise_gm_s", "thermal_g",
                                                        "flicker_k", "flicker_alpha")}
    out["noise_sid_a2hz"] = np.empty((n_l, n_d, n_b, n_n, n_f))
    worst = 0.0
    for i in range(n_l):
        for j in range(n_d):
            for b in range(n_b):
                at = (i, j, b)
                for k in range(n_n):
                    p = noise_prefix(i, j, b, k)
                    out["noise_vgs_v"][at + (k,)] = figs[f"{p}_vgs_v"]
                    out["noise_id_a"][at + (k,)] = figs[f"{p}_id_a"]
                    out["noise_gm_s"][at + (k,)] = figs[f"{p}_gm_s"]
                    hz = np.array([figs[f"{p}_hz{n}"] for n in range(n_f)])
                    if not np.allclose(hz, tables.NOISE_F_HZ, rtol=1e-4, atol=0):
                        raise SweepError(f"{p}: noise was simulated at {hz.tolist()} Hz, not at "
                                         f"{list(tables.NOISE_F_HZ)}")
                    out["noise_sid_a2hz"][at + (k,)] = [figs[f"{p}_f{n}"] ** 2 for n in range(n_f)]
                    g, kf, a, err = fit_noise(tables.NOISE_F_HZ, out["noise_sid_a2hz"][at + (k,)],
                                              out["noise_gm_s"][at + (k,)], temp_c)
                    out["thermal_g"][at + (k,)], out["flicker_k"][at + (k,)] = g, kf
                    out["flicker_alpha"][at + (k,)] = a
                    worst = max(worst, err)
                if len(set(np.round(out["noise_vgs_v"][at], 4))) != n_n:
                    raise SweepError(f"noise sub-grid at L = {l_grid[i]} um, VDS = {NOISE_VDS_V[j]:g} V, "
                                     f"VSB = {NOISE_VSB_V[b]:g} V collapsed at a VGS end: "
                                     f"{out['noise_vgs_v'][at].tolist()}")
    out["noise_f_hz"] = np.array(tables.NOISE_F_HZ, float)
    out["noise_vds_v"] = np.array(NOISE_VDS_V, float)
    out["noise_vsb_v"] = np.array(NOISE_VSB_V, float)
    return out, worst


def fit_res(figs):
    """(w_um, rsh_ohm, rhead_ohm) from the resistor currents: R = rsh * L/W + 2 * rhead, least squares in L."""
    lengths = np.array(RES_LENGTHS_UM, float)
    rsh, rhead = [], []
    for i, w in enumerate(tables.RES_WIDTHS_UM):
        cur = np.array([figs[f"res_w{i}_l{j}_a"] for j in range(lengths.size)], float)
        if not (np.isfinite(cur).all() and (cur > 0).all()):
            raise SweepError(f"res_xhigh_po w = {w} um: currents {cur.tolist()} are not positive")
        slope, icpt = np.polyfit(lengths, RES_V / cur, 1)
        rsh.append(slope * w)
        rhead.append(icpt / 2)
    return np.array(tables.RES_WIDTHS_UM, float), np.array(rsh), np.array(rhead)


# --- runs ------------------------------------------------------------------------------------------------------

def run_device(device, corner, temp_c, folder):
    """One ngspice process: the device's DC sweeps and noise points. Returns a dict."""
    deck, figs = mos_deck(device, corner, temp_c)
    t0 = time.perf_counter()
    found, raws = ngspice.run_raw(deck, folder, figs, [RAW], name="sweep")
    seconds = time.perf_counter() - t0
    arrays, signs = read_dc(raws[RAW], device)
    noise, worst = read_noise(found, temp_c, tables.l_axis(device))
    arrays.update(noise)
    return {"arrays": arrays, "signs": signs, "seconds": seconds, "noise_fit_worst": worst}


def characterise_res(corner, temp_c, folder):
    """res_xhigh_po in its own ngspice run: (w_um, rsh_ohm, rhead_ohm) arrays."""
    deck, figs = res_deck(corner, temp_c)
    found = ngspice.run(deck, folder, figs, name="res")
    return fit_res(found)


def library_sha256(corner):
    import hashlib
    kit = ngspice.kit_library().parents[3]
    h = hashlib.sha256()
    files = ngspice.library_files(corner)
    for path in files:
        h.update(str(path.relative_to(kit) if path.is_relative_to(kit) else path).encode() + b"\0")
        h.update(path.read_bytes())
    return h.hexdigest(), len(files)


# --- the card's body tc of res_xhigh_po, read from the hashed model files ---------------------------------------

RES_SUBCKT = "sky130_fd_pr__res_xhigh_po"
RES_BODY_MODEL = "resbody"
CARD_TC = {"tc1": "tc1_per_k", "tc2": "tc2_per_k2", "tnom": "tnom_c"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
MC_DRAWS = ("gauss", "agauss")
_TOKEN = re.compile(r"\s*(?:(?P<num>(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?P<scale>meg|mil|[tgkmunpf])?"
                    r"(?![A-Za-z0-9_.])|(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<op>[-+*/(){},]))", re.I)
_ASSIGN = re.compile(r"(?:(?<=\s)|^)([A-Za-z_][A-Za-z0-9_]*)\s*=(?!=)")


class _Draw:
    """A Monte Carlo draw (GAUSS, AGAUSS): its value is unknown, but times exactly 0 it is 0."""


DRAW = _Draw()


def _tokens(text, where):
    out, i, text = [], 0, text.rstrip()
    while i < len(text):
        m = _TOKEN.match(text, i)
        if not m:
            raise CardError(f"{where}: cannot read {text[i:].strip()[:40]!r} in {text.strip()!r}; the evaluator "
                            "takes numbers, + - * /, parentheses and named params")
        if m.group("num"):
            out.append(("num", float(m.group("num")) * SCALE.get((m.group("scale") or "").lower(), 1.0)))
        elif m.group("name"):
            out.append(("name", m.group("name").lower()))
        else:
            out.append(("op", m.group("op")))
        i = m.end()
    return out


def card_value(text, lookup, where):
    """The value of one card expression: numbers (SPICE scale suffixes too), + - * /, parentheses and braces,
    named params (`lookup(name)` gives a float), and GAUSS()/AGAUSS() only under a factor of exactly 0.

    Anything else (another function, **, a comparison, a name lookup refuses, a draw left in the result,
    a division by zero) raises CardError naming `where` (file:line).
    """
    toks = _tokens(text, where)
    pos = [0]

    def fail(what):
        raise CardError(f"{where}: {what} in {text.strip()!r}")

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else ("end", None)

    def take_op(*ops):
        kind, val = peek()
        if kind == "op" and val in ops:
            pos[0] += 1
            return val
        return None

    def expect(op):
        if take_op(op) is None:
            kind, val = peek()
            fail(f"expected {op!r}, found {'the end' if kind == 'end' else repr(val)}")

    def expr():
        v = term()
        while (op := take_op("+", "-")) is not None:
            w = term()
            v = DRAW if DRAW in (v, w) else (v + w if op == "+" else v - w)
        return v

    def term():
        v = unary()
        while (op := take_op("*", "/")) is not None:
            w = unary()
            if op == "*":
                if v is DRAW or w is DRAW:
                    other = w if v is DRAW else v
                    v = 0.0 if (other is not DRAW and other == 0.0) else DRAW
                else:
                    v = v * w
            elif DRAW in (v, w):
                v = DRAW
            elif w == 0.0:
                fail("division by zero")
            else:
                v = v / w
        return v

    def unary():
        op = take_op("+", "-")
        if op is None:
            return atom()
        v = unary()
        return v if v is DRAW or op == "+" else -v

    def atom():
        kind, val = peek()
        pos[0] += 1
        if kind == "num":
            return val
        if kind == "name":
            if take_op("(") is None:
                return lookup(val)
            if val not in MC_DRAWS:
                fail(f"function {val}() is not taken by the evaluator")
            args = [expr()]
            while take_op(",") is not None:
                args.append(expr())
            expect(")")
            if any(a is DRAW for a in args):
                fail(f"{val}() of a draw")
            return DRAW
        if kind == "op" and val in "({":
            v = expr()
            expect(")" if val == "(" else "}")
            return v
        fail(f"unexpected {'end' if kind == 'end' else repr(val)}")

    out = expr()
    if pos[0] != len(toks):
        fail(f"unexpected {peek()[1]!r}")
    if out is DRAW:
        fail("the value depends on a Monte Carlo draw that no factor of exactly 0 removes")
    return float(out)


def _assignments(text, where):
    """[(name, value text)] of `a = x b = {y + z} ...` (.param and .model lines); CardError when not so."""
    depth, top = 0, []
    starts = {m.start(): m for m in _ASSIGN.finditer(text)}
    for i, ch in enumerate(text):
        if i in starts and depth == 0:
            top.append(starts[i])
        depth += (ch in "({[") - (ch in ")}]")
    if not top or text[:top[0].start()].strip():
        raise CardError(f"{where}: not a list of name = value: {text.strip()!r}")
    out = []
    for k, m in enumerate(top):
        value = text[m.end():top[k + 1].start() if k + 1 < len(top) else len(text)].strip()
        if not value:
            raise CardError(f"{where}: {m.group(1)} has no value: {text.strip()!r}")
        out.append((m.group(1).lower(), value))
    return out


def _logical_lines(lines, first_no):
    """(line number, text) of each dot line of a SPICE file with its '+' lines joined, comment lines ('*') skipped
    and ';' and ' $ ' comments cut. Element lines are not returned."""
    out = []
    for n, raw in enumerate(lines, first_no):
        line = re.split(r";|\s\$(?:\s|$)", raw, maxsplit=1)[0].rstrip()
        body = line.lstrip()
        if not body or body.startswith("*"):
            continue
        if body.startswith("+"):
            if out and out[-1] is not None:
                out[-1][1] += " " + body[1:]
            continue
        out.append([n, body] if body.startswith(".") else None)
    return [(n, t) for n, t in (x for x in out if x is not None)]


def _card_scope(corner, files):
    """The global .params of the files one corner loads (the library at the corner's section, then every other
    file whole), the .params and models of the res_xhigh_po subckt, and the .param lines that did not split."""
    params, unread, subckts = {}, [], []
    for k, path in enumerate(files):
        path = Path(path)
        lines = path.read_text(errors="replace").splitlines()
        first = 1
        if k == 0:                              # the library: the corner's `.lib` section only
            start = [i for i, ln in enumerate(lines) if re.match(rf"^\s*\.lib\s+{re.escape(corner)}\s*$", ln, re.I)]
            end = [i for i, ln in enumerate(lines) if re.match(rf"^\s*\.endl\s+{re.escape(corner)}\s*$", ln, re.I)]
            if len(start) != 1 or not any(e > start[0] for e in end):
                raise CardError(f"{path}: no single section `.lib {corner}` ... `.endl {corner}`")
            lines = lines[start[0] + 1:min(e for e in end if e > start[0])]
            first = start[0] + 2
        depth, inside = 0, None
        for n, text in _logical_lines(lines, first):
            where = f"{path}:{n}"
            low = text.lower()
            if re.match(r"\.subckt\s", low):
                depth += 1
                if depth == 1 and low.split()[1] == RES_SUBCKT:
                    inside = {"where": where, "params": {}, "models": []}
                    subckts.append(inside)
                continue
            if re.match(r"\.ends\b", low):
                depth = max(depth - 1, 0)
                inside = None if depth == 0 else inside
                continue
            is_param = re.match(r"\.param\s", low)
            if inside is not None and depth == 1:
                if is_param:
                    for name, value in _assignments(text[6:], where):
                        inside["params"].setdefault(name, []).append((value, where))
                elif re.match(r"\.model\s", low):
                    inside["models"].append((text, where))
            elif depth == 0 and is_param:
                try:
                    pairs = _assignments(text[6:], where)
                except CardError as err:
                    unread.append((text, str(err)))
                    continue
                for name, value in pairs:
                    params.setdefault(name, []).append((value, where))
    return params, subckts, unread


def card_res_tc(corner, files=None):
    """The card's body coefficients of res_xhigh_po at one corner, from the files a deck of that corner loads.

    files: those files, the library first (default `ngspice.library_files(corner)`, the files the manifest's
    sha256 covers). Reads `.model resbody` inside `.subckt sky130_fd_pr__res_xhigh_po` and evaluates its tc1,
    tc2 and tnom with the subckt's own .params, then the global ones. Returns {tc1_per_k, tc2_per_k2, tnom_c,
    file, line}. A missing or garbled subckt, model line, coefficient or param raises CardError; nothing
    defaults.
    """
    files = [Path(f) for f in (ngspice.library_files(corner) if files is None else files)]
    if not files:
        raise CardError(f"no model files for corner {corner}")
    params, subckts, unread = _card_scope(corner, files)
    if len(subckts) != 1:
        raise CardError(f"{len(subckts)} definitions of .subckt {RES_SUBCKT} in the {len(files)} files corner "
                        f"{corner} loads" + (f" ({', '.join(s['where'] for s in subckts)})" if subckts else "")
                        + "; expected one")
    sub = subckts[0]
    models = [(t, w) for t, w in sub["models"] if t.split()[1].lower() == RES_BODY_MODEL]
    if len(models) != 1:
        raise CardError(f"{sub['where']}: .subckt {RES_SUBCKT} has {len(models)} `.model {RES_BODY_MODEL}` lines "
                        f"(at {', '.join(w for _, w in models) or 'none'}); expected one")
    text, where = models[0]
    head = text.split(None, 3)
    if len(head) < 4 or head[2].lower() not in ("r", "res"):
        raise CardError(f"{where}: not a resistor model with parameters: {text!r}")
    rest = head[3].strip()
    if rest.startswith("(") and rest.endswith(")"):
        rest = rest[1:-1]
    card = {}
    for name, value in _assignments(rest, where):
        if name in card:
            raise CardError(f"{where}: {name} given twice")
        card[name] = value
    missing = [k for k in CARD_TC if k not in card]
    if missing:
        raise CardError(f"{where}: .model {RES_BODY_MODEL} has no {', '.join(missing)}: {text!r}")
    busy = []

    def lookup(name):
        for scope in (sub["params"], params):
            if name not in scope:
                continue
            defs = scope[name]
            if len({v for v, _ in defs}) > 1:
                raise CardError(f"{name} is defined differently at {', '.join(w for _, w in defs)}")
            value, at = defs[0]
            if name in busy:
                raise CardError(f"{at}: {name} is defined through itself ({' -> '.join(busy + [name])})")
            busy.append(name)
            try:
                return card_value(value, lookup, f"{at}: {name}")
            finally:
                busy.pop()
        bad = [err for t, err in unread if re.search(rf"(?i)(?:^|\s){re.escape(name)}\s*=", t)]
        raise CardError(f"{bad[0]}" if bad else f"{name} is a .param of none of the {len(files)} files corner "
                        f"{corner} loads (nor of .subckt {RES_SUBCKT})")

    out = {}
    for key, field in CARD_TC.items():
        try:
            out[field] = card_value(card[key], lookup, f"{where}: {key}")
        except CardError as err:
            msg = str(err)
            raise CardError(msg if msg.startswith(where) else f"{where}: {key}: {msg}") from None
    path, line = where.rsplit(":", 1)
    return {**out, "file": path, "line": int(line)}


def facts(corner):
    """What a set is built from, beside the request: compared with a built set's before it is reused."""
    sha, n_files = library_sha256(corner)
    card = card_res_tc(corner)
    kit = ngspice.kit_library().parents[3]
    path = Path(card.pop("file"))
    card["source"] = f"{path.relative_to(kit) if path.is_relative_to(kit) else path}:{card.pop('line')}"
    return {
        "model_lib": str(ngspice.kit_library()),
        "model_sha256": sha,
        "model_files": n_files,
        "ngspice": ngspice.version(),
        "noise_vds_v": list(NOISE_VDS_V),
        "noise_vsb_v": list(NOISE_VSB_V),
        "vth_stored": "signed as BSIM4 reports it, n-type sense (negative where the device conducts at VGS = 0)",
        "noise_vgs": "vth(L, VDS, VSB, signed) + offsets at each VDS and VSB of the sub-grid, the k-th of nN clipped "
                     "to the VGS axis's start + k steps and its end - (nN - 1 - k) steps",
        "noise_edge_step_v": NOISE_EDGE_STEP_V,
        "noise_vth_offsets_v": list(NOISE_VTH_OFFSETS_V),
        "noise_fit": "S_id = (8/3) k T g gm + K / f**alpha",
        "res_lengths_um": list(RES_LENGTHS_UM),
        "res_v": RES_V,
        "res_fit": "R = rsh * L/W + 2 * rhead, drawn L and W",
        "res_card_tc": card,
        "device_instance": "one finger, nf = 1, AD = AS = PD = PS = 0",
        "stored_mantissa_bits": MANTISSA_BITS,
        "cap_neg_tol": CAP_NEG_TOL,
    }


def is_current(folder, corner, temp_c, want_facts=None):
    """True when the set in `folder` is whole and was built for this request and these facts."""
    folder = Path(folder)
    try:
        man = tables.read_manifest(folder)
    except tables.Uncharacterised:
        return False
    if not isinstance(man, dict) or not isinstance(man.get("facts"), dict):
        return False
    if man.get("request") != json.loads(json.dumps(tables.request(corner, temp_c))):
        return False
    want = json.loads(json.dumps(want_facts or facts(corner)))
    if any(man["facts"].get(k) != v for k, v in want.items()):
        return False
    files = [f"{d}.npz" for d in tables.DEVICES] + [tables.RES_FILE]
    return all((folder / f).is_file() for f in files)


def build_set(corner, temp_c, root=tables.ROOT, runs=RUNS, log=print):
    """Sweep one (corner, temperature) into a temporary folder and rename it into place when whole."""
    if corner not in tables.CORNERS:
        raise SweepError(f"corner {corner!r} is not one of {tables.CORNERS}")
    name = tables.set_name(corner, temp_c)
    root = Path(root)
    final = tables.set_dir(corner, temp_c, root)
    tmp = root / f".{name}.part-{os.getpid()}"
    if tmp.exists():
        shutil.rmtree(tmp)
    tmp.mkdir(parents=True)
    t0 = time.perf_counter()
    try:
        the_facts = facts(corner)
        built = {"seconds": {}, "noise_fit_worst_rel": {}, "signs_neg_pos": {}}
        for device in tables.DEVICES:
            res = run_device(device, corner, temp_c, Path(runs) / name / device)
            tables.save_device(tmp, device, res["arrays"], tables.request(corner, temp_c))
            built["seconds"][device] = round(res["seconds"], 2)
            built["noise_fit_worst_rel"][device] = round(res["noise_fit_worst"], 6)
            built["signs_neg_pos"][device] = res["signs"]
            log(f"{name} {device}: {len(tables.l_axis(device))} L x {len(tables.VSB_V)} VSB x {len(tables.VDS_V)} VDS "
                f"x {len(tables.VGS_V)} VGS, noise at {len(NOISE_VDS_V)} VDS x {len(NOISE_VSB_V)} VSB x "
                f"{len(NOISE_VTH_OFFSETS_V)} VGS a L, "
                f"ngspice {res['seconds']:.1f} s")
        t1 = time.perf_counter()
        tables.save_resistor(tmp, *characterise_res(corner, temp_c, Path(runs) / name / "res_xhigh_po"),
                             the_facts["res_card_tc"], req=tables.request(corner, temp_c))
        built["seconds"]["res_xhigh_po"] = round(time.perf_counter() - t1, 2)
        log(f"{name} res_xhigh_po: {len(tables.RES_WIDTHS_UM)} widths x {len(RES_LENGTHS_UM)} lengths, "
            f"ngspice {built['seconds']['res_xhigh_po']:.1f} s")
        built["seconds"]["set"] = round(time.perf_counter() - t0, 2)
        tables.write_manifest(tmp, corner, temp_c, {**the_facts, "built": built})
        old = None
        if final.exists():
            old = root / f".{name}.old-{os.getpid()}"
            os.replace(final, old)
        os.replace(tmp, final)
        if old is not None:
            shutil.rmtree(old)
    except BaseException:
        shutil.rmtree(tmp, ignore_errors=True)
        raise
    return final


def ensure_set(corner, temp_c, root=tables.ROOT, runs=RUNS, force=False, log=print):
    """The folder of a set that matches the request: reused when current, else (re)built."""
    folder = tables.set_dir(corner, temp_c, root)
    if not force and is_current(folder, corner, temp_c):
        log(f"{folder}: current, reused")
        return folder
    if folder.exists():
        log(f"{folder}: " + ("rebuilt on --force" if force else "stale or unfinished, rebuilt"))
        if not force:
            shutil.rmtree(folder)       # never read again: its manifest differs from the request
    return build_set(corner, temp_c, root, runs, log)


def _worker(args):
    """One set; returns (folder, None) or (set name, the error as text), so one failed set stops no other."""
    corner, temp_c, root, runs, force = args
    try:
        return str(ensure_set(corner, temp_c, root, runs, force, log=lambda m: print(m, flush=True))), None
    except (SweepError, ngspice.NgspiceError, tables.Uncharacterised, ValueError, OSError) as err:
        return tables.set_name(corner, temp_c), f"{type(err).__name__}: {err}"


def build(sets, jobs=1, root=tables.ROOT, runs=RUNS, force=False):
    """Ensure every (corner, temp_c) of `sets`, `jobs` sets at a time (one ngspice thread each)."""
    if jobs < 1:
        raise SweepError(f"--jobs must be at least 1, not {jobs}")
    t0 = time.perf_counter()
    todo = [(c, t, str(root), str(runs), force) for c, t in sets]
    done, failed = [], []

    def report(result):
        where, err = result
        (failed if err else done).append(result)
        print(f"[{len(done) + len(failed)}/{len(todo)}] {where}" + (f" FAILED: {err}" if err else ""), flush=True)

    if jobs == 1:
        for item in todo:
            report(_worker(item))
    else:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            for fut in as_completed([pool.submit(_worker, item) for item in todo]):
                report(fut.result())
    print(f"{len(done)} sets in {time.perf_counter() - t0:.1f} s with {jobs} job(s), {len(failed)} failed",
          flush=True)
    if failed:
        raise SweepError(f"{len(failed)} of {len(todo)} sets failed: " + "; ".join(f"{w}: {e}" for w, e in failed))
    return [w for w, _ in done]


def main(corner=None, temp=None, all_sets=False, force=False, root=tables.ROOT, jobs=1, runs=RUNS):
    if all_sets:
        if corner is not None or temp is not None:
            raise SweepError("--all takes no --corner or --temp")
        sets = [(c, t) for c in tables.CORNERS for t in tables.TEMPS_C]
    else:
        if corner is None or temp is None:
            raise SweepError("give --corner and --temp, or --all")
        if corner not in tables.CORNERS:
            raise SweepError(f"corner {corner!r} is not one of {tables.CORNERS}")
        if int(round(temp)) not in tables.TEMPS_C:
            raise SweepError(f"temperature {temp} C is not one of {tables.TEMPS_C}")
        sets = [(corner, int(round(temp)))]
    build(sets, jobs, root, runs, force)
    return 0


def load_seconds(folder=RUNS / "load"):
    """Seconds of one ngspice process that only loads the kit (tt) and runs an op of a resistor divider."""
    deck = "\n".join(["kit load only", "* Include", *ngspice.header("tt", 27), "* Force and DUT",
                      "v1 a 0 1", "r1 a 0 1k", "* Control", ".control", "op", "let i1 = -i(v1)",
                      'echo "i1_a = $&i1"', ".endc", ".end", ""])
    t0 = time.perf_counter()
    ngspice.run(deck, folder, ["i1_a"], name="load")
    return time.perf_counter() - t0


if __name__ == "__main__":
    ap = argparse.ArgumentParser(prog="python -m tensyn.sweep", description="gm/ID table sets swept in ngspice "
                                 "into build/tables/ (as `tensyn tables`), and checks of the kit's runs")
    ap.add_argument("--corner", choices=tables.CORNERS)
    ap.add_argument("--temp", type=float, help="-40, 27 or 125 (C)")
    ap.add_argument("--all", action="store_true", help="all 15 sets (5 corners x 3 temperatures)")
    ap.add_argument("--jobs", type=int, default=1, help="sets built at once, one ngspice thread each")
    ap.add_argument("--force", action="store_true", help="rebuild even a set whose manifest is current")
    ap.add_argument("--root", default=str(tables.ROOT))
    ap.add_argument("--load-time", action="store_true", help="time a deck that only loads the kit")
    ap.add_argument("--signs", action="store_true", help="print the signs counted in the tt 27 set's manifest")
    ap.add_argument("--card-tc", action="store_true", help="print res_xhigh_po's body tc as the card gives it at "
                                                           "each corner, read from the model files")
    a = ap.parse_args()
    rc = 0
    if a.all or a.corner is not None or a.temp is not None:
        try:
            rc = main(a.corner, a.temp, a.all, a.force, a.root, a.jobs)
        except (SweepError, ngspice.NgspiceError) as err:
            print(f"python -m tensyn.sweep: {err}", file=sys.stderr)
            rc = 2
    if a.load_time:
        print(f"kit_load_s = {load_seconds():.2f}")
    if a.signs:
        man = tables.read_manifest(tables.set_dir("tt", 27))
        print(json.dumps(man["facts"]["built"]["signs_neg_pos"], indent=1))
    if a.card_tc:
        for c in tables.CORNERS:
            card = card_res_tc(c)
            print(f"* {c}: {card['file']}:{card['line']}")
            print(f"{c}_tc1_per_k = {card['tc1_per_k']:.6g}\n{c}_tc2_per_k2 = {card['tc2_per_k2']:.6g}\n"
                  f"{c}_tnom_c = {card['tnom_c']:.6g}")
    sys.exit(rc)
