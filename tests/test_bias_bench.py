"""The bias bench's own arithmetic, on a stand-in block of ideal sinks whose currents are set by hand.

The stand-in (a test circuit, never a design) draws chosen currents from vdd_stage and the two spare pins, so
every figure that benches/bias.sp prints has a hand value: tail_error_pct = 100 (I/Inom - 1), each spare's
against its nominal (both from the specification), and spare_error_pct, the spare farther from its nominal with
its sign. The bench runs two copies, one ramped and one released from the loops' zero state (.ic on p1 and the
other gate nets): the stand-in's tail grows with v(p1), which a 1 s RC holds at 0 in the ramped copy and at
the .ic's full supply in the released one, so the two copies read unequal tails and tail_error_pct must be the
one farther from 0. Every worse-of-two is run with unequal errors in both orders, so a bench that always
printed A (or B, or one copy) fails. The loop figures read the stand-in's dividers on rs and yv.
"""
import tomllib
from pathlib import Path

import pytest

from tensyn import bench, ngspice

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/tests/bias_bench"
FIGS = ["tail_error_pct", "spare_a_error_pct", "spare_b_error_pct", "spare_error_pct", "tail_ramp_error_pct",
        "tail_release_error_pct"]
LOOPS = ["core_res_mv", "vgsr_res_mv"]
SPEC = tomllib.loads((ROOT / "designs/ota5t/spec.toml").read_text())
TAIL_NOM_UA, SPARE_NOM_UA = SPEC["tail_nominal_ua"], SPEC["spare_nominal_ua"]


def standin(path, tail_ua, a_ua, b_ua, release_step=0.0):
    """release_step: the released copy's tail over the ramped copy's, less 1."""
    path.write_text("\n".join([
        "* test stand-in for the bias bench: ideal sinks of set currents (a test circuit, not a design)",
        ".subckt ota5t vinp vinn vout vdd_stage vdd_bias vss ispare_a ispare_b",
        f"Btail vdd_stage vss I = {tail_ua}u * (1 + {release_step} * v(p1) / 1.8)",
        f"Ia ispare_a vss {a_ua}u",
        f"Ib ispare_b vss {b_ua}u",
        "Rout vout vss 1meg",
        "Rin vinp vss 1meg",
        "Rbias vdd_bias vss 1meg",
        "Rp p1 vss 1G", "Cp p1 vss 1n",
        "Rn n1 vss 1meg", "Rx xv vss 1meg", "Rv pv vss 1meg",
        "Rs1 vdd_bias rs 17meg", "Rs2 rs vss 1meg",
        "Ry1 vdd_bias yv 2meg", "Ry2 yv vss 1meg",
        ".ends", ""]))
    return path


def run(tmp_path, name, tail_pct, a_pct, b_pct, release_step=0.0):
    net = standin(tmp_path / f"{name}.spice", TAIL_NOM_UA * (1 + tail_pct / 100),
                  SPARE_NOM_UA * (1 + a_pct / 100), SPARE_NOM_UA * (1 + b_pct / 100), release_step)
    return ngspice.run(bench.instance(ROOT / "benches/bias.sp", net), RUNS / name, FIGS, lists=LOOPS)


def test_params_file_holds_the_nominals_used_here():
    text = (ROOT / "benches/ota5t_params.spice").read_text()
    assert f".param tail_nominal_ua = {TAIL_NOM_UA}" in text
    assert f".param spare_nominal_ua = {SPARE_NOM_UA}" in text


@pytest.mark.parametrize("a_pct,b_pct,worse", [(10.0, -20.0, -20.0), (-20.0, 10.0, -20.0),
                                                (15.0, -5.0, 15.0), (-5.0, 15.0, 15.0)])
def test_each_spare_and_the_worse_of_two(tmp_path, a_pct, b_pct, worse):
    got = run(tmp_path, f"spares_{a_pct:+g}_{b_pct:+g}", 7.0, a_pct, b_pct)
    assert got["tail_error_pct"] == pytest.approx(7.0, abs=0.01)
    assert got["spare_a_error_pct"] == pytest.approx(a_pct, abs=0.01)
    assert got["spare_b_error_pct"] == pytest.approx(b_pct, abs=0.01)
    assert got["spare_error_pct"] == pytest.approx(worse, abs=0.01)
    for name in FIGS:
        assert not isinstance(got[name], list), f"{name} printed more than once"
    # the loops, after the ramp and after the release: 1.8 V / 18 and 1.8 V / 3
    assert got["core_res_mv"] == pytest.approx([100.0, 100.0], abs=0.01)
    assert got["vgsr_res_mv"] == pytest.approx([600.0, 600.0], abs=0.01)


@pytest.mark.parametrize("tail_pct,step,ramp,release,worse", [
    (-10.0, 0.3, -10.0, 17.0, 17.0),        # released copy farther from 0
    (-20.0, 0.1, -20.0, -12.0, -20.0),      # ramped copy farther
    (12.0, -0.3, 12.0, -21.6, -21.6)])
def test_worse_of_ramp_and_release(tmp_path, tail_pct, step, ramp, release, worse):
    got = run(tmp_path, f"copies_{tail_pct:+g}_{step:+g}", tail_pct, 0.0, 0.0, step)
    assert got["tail_ramp_error_pct"] == pytest.approx(ramp, abs=0.05)
    assert got["tail_release_error_pct"] == pytest.approx(release, abs=0.05)
    assert got["tail_error_pct"] == pytest.approx(worse, abs=0.05)
