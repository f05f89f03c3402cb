"""The body of res_xhigh_po has no temperature coefficient in ngspice-45, though the kit's card gives one.

The card's body resistance is an expression of the voltage across it (its voltage coefficient); ngspice then
drops the model's tc1/tc2 (tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3 /K, tc2 = 2.7e-6 /K^2, tnom 25 C), so every
simulation here, the tables and the sign-off benches included, sees a body flat in temperature. These tests
record that fact, and judge the stand-in bias with the card's coefficient put back by hand (the body scaled
through each segment's length: R_body is proportional to L - 0.0592 um). That case fails at 125 C: it is the
listed miss `tensyn:res_xhigh_po_tc` of signoff/pending, kept in as an expected failure.
"""
import re
from pathlib import Path

import pytest

from tensyn import bench, ngspice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "designs/ota5t/ota5t.spice"
RUNS = ROOT / "build/tests/res_tc"
TC1, TC2, TNOM_C, DL_UM = -1.47e-3 - 5e-7 * 2000.0, 2.7e-6, 25.0, 0.0592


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


MISS = pytest.mark.xfail(strict=True, raises=AssertionError,
                         reason="listed miss tensyn:res_xhigh_po_tc: the stand-in bias leaves +/-25% at 125 C once "
                                "the card's body coefficient is applied")


@pytest.mark.parametrize("temp_c", [-40, pytest.param(125, marks=MISS)])
def test_tail_with_card_tc(tmp_path, temp_c):
    net = tmp_path / "ota5t_tc.spice"
    net.write_text(with_card_tc(NETLIST.read_text(), temp_c))
    got = ngspice.run(bench.instance(ROOT / "benches/bias.sp", net, "tt", temp_c), RUNS / f"bias_{temp_c}",
                      ["tail_error_pct"])
    print(f"tail_error_pct = {got['tail_error_pct']} at tt {temp_c} C with the card's body tc")
    assert -25 <= got["tail_error_pct"] <= 25
