"""The body of res_xhigh_po has no temperature coefficient in ngspice-45, though the kit's card gives one.

The card's body resistance is an expression of the voltage across it (its voltage coefficient); ngspice then
drops the model's tc1/tc2 (tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3 /K, tc2 = 2.7e-6 /K^2, tnom 25 C), so every
simulation here, the tables and the sign-off benches included, sees a body flat in temperature. These tests
record that fact, and judge ota5t's reference with the card's coefficient put back (the body scaled through
each segment's length: R_body is proportional to L - 0.0592 um) at all 15 points, through the bias bench:
the project's own figure beside the binding row that signoff judges on the flat resistor (architecture,
section 7). The tables carry the same coefficients read from the model file (tests/test_res_card.py).
"""
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tensyn import bench, ngspice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "designs/ota5t/ota5t.spice"
RUNS = ROOT / "build/tests/res_tc"
TC1, TC2, TNOM_C, DL_UM = -1.47e-3 - 5e-7 * 2000.0, 2.7e-6, 25.0, 0.0592
POINTS = [(c, t) for c in ngspice.CORNERS for t in (-40, 27, 125)]


def body_factor(temp_c):
    dt = temp_c - TNOM_C
    return 1 + TC1 * dt + TC2 * dt * dt


def resistance_ohm(temp_c):
    deck = "\n".join([
        "res_xhigh_po_0p35, 8.5 um, at 1 V",
        *ngspice.header("tt", temp_c),
        "V1 a 0 1", "XR1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=8.5 mult=1 m=1",
        ".control", "op", "let r_ohm = -1/i(V1)", 'echo "r_ohm = $&r_ohm"', ".endc", ".end", ""])
    return ngspice.run(deck, RUNS / f"r_{temp_c}", ["r_ohm"])["r_ohm"]


def test_simulated_body_is_flat_in_temperature():
    """If a later ngspice applies the card's tc1, this fails: then the tables and the bias must be revisited."""
    r27, r125 = resistance_ohm(27), resistance_ohm(125)
    assert r125 / r27 == pytest.approx(1.0, abs=0.005)
    assert body_factor(125) == pytest.approx(0.7800, abs=1e-4)      # what the card intends at 125 C


def with_card_tc(netlist_text, temp_c):
    """The netlist with every res_xhigh_po segment's L scaled so that its body follows the card's tc1, tc2."""
    k = body_factor(temp_c)

    def scale(m):
        l_um = float(m.group(2))
        return f"{m.group(1)}L={DL_UM + (l_um - DL_UM) * k:.6g}"
    out, n = re.subn(r"^(X\S+ .*sky130_fd_pr__res_xhigh_po_\S+ )L=([0-9.eE+-]+)", scale, netlist_text, flags=re.M)
    if n == 0:
        raise AssertionError("no res_xhigh_po segment found in the netlist")
    return out


def test_scaling_finds_every_segment():
    text = NETLIST.read_text()
    n = len(re.findall(r"sky130_fd_pr__res_xhigh_po_", text))
    assert n >= 2
    assert with_card_tc(text, 125) != text
    with pytest.raises(AssertionError, match="no res_xhigh_po"):
        with_card_tc("XM1 a b c d sky130_fd_pr__nfet_01v8 L=1\n", 125)


def test_tail_with_card_tc_at_fifteen_points(tmp_path):
    def one(pt):
        net = tmp_path / f"ota5t_tc_{pt[0]}_{pt[1]}.spice"
        net.write_text(with_card_tc(NETLIST.read_text(), pt[1]))
        return pt, ngspice.run(bench.instance(ROOT / "benches/bias.sp", net, *pt), RUNS / f"bias_{pt[0]}_{pt[1]}",
                               ["tail_error_pct", "tail_ua"])
    with ThreadPoolExecutor(4) as ex:
        got = dict(ex.map(one, POINTS))
    for pt, f in got.items():
        print(f"card {pt[0]} {pt[1]} C: tail_ua = {f['tail_ua']:.4g} tail_error_pct = {f['tail_error_pct']:.3g}")
    lo = min(got, key=lambda p: got[p]["tail_error_pct"])
    hi = max(got, key=lambda p: got[p]["tail_error_pct"])
    print(f"card tail_error_pct = {got[lo]['tail_error_pct']:.3g} at {lo} to {got[hi]['tail_error_pct']:.3g} at {hi}")
    for pt, f in got.items():
        assert -25 <= f["tail_error_pct"] <= 25, f"{pt}: {f['tail_error_pct']:.3g}% with the card's coefficient"
