"""The tables' gate capacitances against an AC simulation of the same device (nfet, tt, 27 C).

Point: sky130_fd_pr__nfet_01v8, L = 0.5 um, one finger of W = 2 um (nf = 1), VGS 0.52 V, VDS 0.84 V,
VSB 0.13 V, off the VDS and VSB grid: the lookup interpolates. The device is instantiated as the sweep does it:
no AD, AS, PD, PS (the kit subcircuit's defaults, 0). Drain, source and body sit on DC sources, so any
junction capacitance carries no AC current and only intrinsic plus overlap capacitance is seen.

One ngspice run, two AC analyses at 1 MHz:
- gate driven (1 V AC): cgg from the gate current, and cgd as the brief defines it, from the drain current.
  The drain current answers the gate through dQd/dVg, the transcapacitance Cdg; BSIM4 is non-reciprocal
  (the kit's cards have xpart = 0, the 40/60 partition), so this is not the tables' Cgd = cgdo - dQg/dVd.
  At this point it reads 1.42 fF against 0.49 fF: a listed miss of the measurement, not of the tables.
- drain driven (1 V AC): Cgd from the gate current, which is what the tables hold (cgd_f = cgdo - cgd).

Sign convention (ngspice): i(vx) is the current that enters the source's + terminal from its node and flows
through the source to its - terminal. The current into the device's gate is therefore -i(vg), into its drain
-i(vd). Gate driven: cgg = Im(-i(vg)) / (2 pi f), positive; the gate rising pushes charge through the overlap
out of the drain into vd, so the drain current is -j w C V and cgd = -Im(-i(vd)) / (2 pi f) = Im(i(vd)) / (2 pi f),
positive. Drain driven: the gate current is j w (dQg/dVd) V = -j w Cgd V, so Cgd = Im(i(vg)) / (2 pi f).
"""
import math
from pathlib import Path

import pytest

from tensyn import ngspice, sweep, tables

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/tests/caps"
MODEL = "sky130_fd_pr__nfet_01v8"
INST = f"@m.x1.m{MODEL}"
L_UM, W_UM = 0.5, 2.0
VGS_V, VDS_V, VSB_V = 0.52, 0.84, 0.13
F_HZ = 1e6
REL = 0.05
FIGS = ["f_hz", "cgg_ff", "cgd_ff", "cgd_rev_ff", "cgg_op_ff", "cgg_op_sum_ff", "cgd_op_sum_ff",
        "cdg_op_sum_ff", "id_op_a"]


def deck():
    return "\n".join([
        f"caps check: {MODEL} L {L_UM:g} um, one finger W {W_UM:g} um, gate and drain AC currents at 1 MHz",
        "* --- Include ---",
        *ngspice.header("tt", 27),
        "* --- Parameters ---",
        f".param vgs = {VGS_V:g} vds = {VDS_V:g} vsb = {VSB_V:g} f_ac = {F_HZ:g}",
        "* --- Force ---",
        "* gate: DC bias plus 1 V AC; drain, source and body held at AC ground by their DC sources",
        "vg g 0 dc {vgs} ac 1",
        "vd d 0 dc {vds} ac 0",
        "vs s 0 dc 0",
        "vb b 0 dc {-vsb}",
        "* --- DUT ---",
        "* as the sweep instantiates it: nf = 1, no AD/AS/PD/PS (the kit subcircuit's defaults, 0)",
        f"X1 d g s b {MODEL} l={L_UM:g} w={W_UM:g} nf=1",
        "* --- Measures ---",
        "* i(vx) enters vx at + and leaves at -: the current into the gate is -i(vg), into the drain -i(vd).",
        "* gate driven:  cgg = Im(-i(vg))/(2 pi f);  cgd = -Im(-i(vd))/(2 pi f) = Im(i(vd))/(2 pi f)  (= Cdg)",
        "* drain driven: cgd_rev = Im(i(vg))/(2 pi f)  (= cgdo - dQg/dVd, the tables' Cgd)",
        "* op: BSIM4's intrinsic cgg, and the sums the sweep stores (cgg + cgso + cgdo + cgbo, cgdo - cgd),",
        "* and cgdo - cdg, the gate-driven drain figure the op predicts",
        ".csparam f_hz = {f_ac}",
        "* --- Control ---",
        ".control",
        "op",
        f"let id_op_a = {INST}[id]",
        f"let cgg_op_ff = {INST}[cgg] * 1e15",
        f"let cgg_op_sum_ff = ({INST}[cgg] + {INST}[cgso] + {INST}[cgdo] + {INST}[cgbo]) * 1e15",
        f"let cgd_op_sum_ff = ({INST}[cgdo] - {INST}[cgd]) * 1e15",
        f"let cdg_op_sum_ff = ({INST}[cgdo] - {INST}[cdg]) * 1e15",
        'echo "id_op_a = $&id_op_a"',
        'echo "cgg_op_ff = $&cgg_op_ff"',
        'echo "cgg_op_sum_ff = $&cgg_op_sum_ff"',
        'echo "cgd_op_sum_ff = $&cgd_op_sum_ff"',
        'echo "cdg_op_sum_ff = $&cdg_op_sum_ff"',
        "ac lin 1 $&f_hz $&f_hz",
        "let fr = real(frequency)",
        "let w = 2 * pi * fr",
        "let cgg_ff = imag(-i(vg)) / w * 1e15",
        "let cgd_ff = imag(i(vd)) / w * 1e15",
        'echo "f_hz = $&fr"',
        'echo "cgg_ff = $&cgg_ff"',
        'echo "cgd_ff = $&cgd_ff"',
        "alter vg ac = 0",
        "alter vd ac = 1",
        "ac lin 1 $&f_hz $&f_hz",
        "let cgd_rev_ff = imag(i(vg)) / (2 * pi * real(frequency)) * 1e15",
        'echo "cgd_rev_ff = $&cgd_rev_ff"',
        ".endc",
        ".end",
        ""])


def close(a, b, rel=REL):
    """True when a is within rel of b (b the reference)."""
    return abs(a / b - 1) <= rel


def error_pct(a, b):
    return 100 * (a / b - 1)


@pytest.fixture(scope="module")
def ac():
    out = ngspice.run(deck(), RUNS / "nfet_l0p5_tt_27", FIGS, name="caps")
    assert out["f_hz"] == pytest.approx(F_HZ, rel=1e-9)
    return out


@pytest.fixture(scope="module")
def lookup():
    """The tt 27 C lookup at the point, per finger, in fF (the set is built if missing: fails, never skips)."""
    sweep.ensure_set("tt", 27, ROOT / tables.ROOT, runs=RUNS / "sweep")
    q = tables.load("tt", 27, ROOT / tables.ROOT).device("nfet_01v8").at(L_UM, VGS_V, VDS_V, VSB_V)
    return {"cgg_ff": float(q["cgg_f"]) * 1e15, "cgd_ff": float(q["cgd_f"]) * 1e15}


def test_cgg_lookup_against_ac(ac, lookup):
    print(f"\ncgg lookup_ff = {lookup['cgg_ff']:.4f} ac_ff = {ac['cgg_ff']:.4f} "
          f"error_pct = {error_pct(lookup['cgg_ff'], ac['cgg_ff']):.2f} "
          f"(op intrinsic {ac['cgg_op_ff']:.4f} fF, op sum {ac['cgg_op_sum_ff']:.4f} fF)")
    assert ac["cgg_ff"] > 0
    assert close(lookup["cgg_ff"], ac["cgg_ff"])


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the gate-driven drain current measures Cdg = cgdo - dQd/dVg (1.42 fF here; "
                          "BSIM4 non-reciprocal, xpart = 0), not the tables' Cgd = cgdo - dQg/dVd (0.49 fF)")
def test_cgd_lookup_against_ac_gate_driven(ac, lookup):
    print(f"\ncgd lookup_ff = {lookup['cgd_ff']:.4f} ac_ff = {ac['cgd_ff']:.4f} "
          f"error_pct = {error_pct(lookup['cgd_ff'], ac['cgd_ff']):.2f} "
          f"(gate driven; op cgdo - cdg {ac['cdg_op_sum_ff']:.4f} fF)")
    assert ac["cgd_ff"] > 0
    assert close(lookup["cgd_ff"], ac["cgd_ff"])


def test_cgd_lookup_against_ac_drain_driven(ac, lookup):
    print(f"\ncgd lookup_ff = {lookup['cgd_ff']:.4f} ac_rev_ff = {ac['cgd_rev_ff']:.4f} "
          f"error_pct = {error_pct(lookup['cgd_ff'], ac['cgd_rev_ff']):.2f} "
          f"(drain driven; op cgdo - cgd {ac['cgd_op_sum_ff']:.4f} fF)")
    assert ac["cgd_rev_ff"] > 0
    assert close(lookup["cgd_ff"], ac["cgd_rev_ff"])


def test_comparison_would_catch_faults(ac, lookup):
    """The 5% check, on this run's figures, rejects a lookup off by 2 either way (a finger count or width
    taken twice or half) and rejects BSIM4's intrinsic cgg without the overlaps (22% low here)."""
    for c in ("cgg", "cgd"):
        ref = ac[f"{c}_ff"] if c == "cgg" else ac["cgd_rev_ff"]
        assert not close(2 * lookup[f"{c}_ff"], ref)
        assert not close(0.5 * lookup[f"{c}_ff"], ref)
    assert not close(ac["cgg_op_ff"], ac["cgg_ff"])
    assert math.isfinite(ac["cgg_op_ff"]) and ac["cgg_op_ff"] > 0
