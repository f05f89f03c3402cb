# --------------------------------------------------------------------------------------------------------------
# test_bias_bench.py  the bias bench's arithmetic on ideal sinks
# --------------------------------------------------------------------------------------------------------------
import itertools
import tomllib
from pathlib import Path

import pytest

from tensyn import bench, ngspice

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/tests/bias_bench"
FIGS = ["tail_error_pct", "spare_a_error_pct", "spare_b_error_pct", "spare_error_pct", "tail_ramp_error_pct",
        "tail_release_error_pct", "tail_release_high_error_pct"]
LOOPS = ["core_res_mv", "vgsr_res_mv"]
SPEC = tomllib.loads((ROOT / "designs/ota5t/spec.toml").read_text())
TAIL_NOM_UA, SPARE_NOM_UA = SPEC["tail_nominal_ua"], SPEC["spare_nominal_ua"]
CORE_MV, VGSR_MV = (100.0, 90.0, 80.0), (600.0, 550.0, 500.0)


def per_copy(values, scale):
    """values[0] in the ramped copy, [1] released with sn low, [2] with sn high."""
    ramp, low, high = (scale * v for v in values)
    return f"{ramp:.9g} + v(p1) / 1.8 * {low - ramp:.9g} + v(sn) / 1.8 * {high - low:.9g}"


def standin(path, tail_pct, a_pct, b_pct, without=()):
    """tail_pct, a_pct, b_pct: errors in % of the ramped, low and high copies."""
    # a 1000 s RC holds each of p1 and sn at 0 in the ramped copy and at its .ic in the released ones
    lines = [
        "* test stand-in for the bias bench: ideal sinks of set currents (a test circuit, not a design)",
        ".subckt ota5t vinp vinn vout vdd_stage vdd_bias vss ispare_a ispare_b",
        f"Btail vdd_stage vss I = 1e-6 * ({per_copy([1 + e / 100 for e in tail_pct], TAIL_NOM_UA)})",
        f"Ba ispare_a vss I = 1e-6 * ({per_copy([1 + e / 100 for e in a_pct], SPARE_NOM_UA)})",
        f"Bb ispare_b vss I = 1e-6 * ({per_copy([1 + e / 100 for e in b_pct], SPARE_NOM_UA)})",
        "Rout vout vss 1meg",
        "Rin vinp vss 1meg",
        "Rbias vdd_bias vss 1meg",
        "Rp p1 vss 1G", "Cp p1 vss 1u",
        "Rn n1 vss 1meg", "Rx xv vss 1meg", "Rv pv vss 1meg",
        f"Bcore rs vss V = 1e-3 * ({per_copy(CORE_MV, 1)})",
        f"Bvgsr yv vss V = 1e-3 * ({per_copy(VGSR_MV, 1)})"]
    if "sn" not in without:
        lines += ["Rsn sn vss 1G", "Csn sn vss 1u"]
    else:
        lines = [line.replace("v(sn)", "0") for line in lines]
    path.write_text("\n".join([*lines, ".ends", ""]))
    return path


def run(tmp_path, name, tail_pct, a_pct, b_pct):
    net = standin(tmp_path / f"{name}.spice", tail_pct, a_pct, b_pct)
    return ngspice.run(bench.instance(ROOT / "benches/bias.sp", net), RUNS / name, FIGS, lists=LOOPS)


def test_params_file_holds_the_nominals_used_here():
    text = (ROOT / "benches/ota5t_params.spice").read_text()
    assert f".param tail_nominal_ua = {TAIL_NOM_UA}" in text
    assert f".param spare_nominal_ua = {SPARE_NOM_UA}" in text


@pytest.mark.parametrize("a_pct,b_pct,worse", [(10.0, -20.0, -20.0), (-20.0, 10.0, -20.0),
                                                (15.0, -5.0, 15.0), (-5.0, 15.0, 15.0)])
def test_each_spare_and_the_worse_of_two(tmp_path, a_pct, b_pct, worse):
    got = run(tmp_path, f"spares_{a_pct:+g}_{b_pct:+g}", [7.0] * 3, [a_pct] * 3, [b_pct] * 3)
    assert got["tail_error_pct"] == pytest.approx(7.0, abs=0.01)
    assert got["spare_a_error_pct"] == pytest.approx(a_pct, abs=0.01)
    assert got["spare_b_error_pct"] == pytest.approx(b_pct, abs=0.01)
    assert got["spare_error_pct"] == pytest.approx(worse, abs=0.01)
    for name in FIGS:
        assert not isinstance(got[name], list), f"{name} printed more than once"


# the worst: negative for the tail and spare B, positive for spare A; each copy takes each place in turn
TAIL, SPARE_A, SPARE_B = (-21.0, 14.0, 6.0), (19.0, -12.0, 3.0), (-8.0, 7.5, 2.0)


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))), ids=lambda o: "".join(map(str, o)))
def test_worst_of_three_copies(tmp_path, order):
    tail = [TAIL[i] for i in order]
    a = [SPARE_A[i] for i in order]
    b = [SPARE_B[i] for i in reversed(order)]
    got = run(tmp_path, "copies_" + "".join(map(str, order)), tail, a, b)
    assert got["tail_ramp_error_pct"] == pytest.approx(tail[0], abs=0.01)
    assert got["tail_release_error_pct"] == pytest.approx(tail[1], abs=0.01)
    assert got["tail_release_high_error_pct"] == pytest.approx(tail[2], abs=0.01)
    assert got["tail_error_pct"] == pytest.approx(-21.0, abs=0.01)
    assert got["spare_a_error_pct"] == pytest.approx(19.0, abs=0.01)
    assert got["spare_b_error_pct"] == pytest.approx(-8.0, abs=0.01)
    assert got["spare_error_pct"] == pytest.approx(19.0, abs=0.01)


def test_loops_printed_once_per_copy(tmp_path):
    got = run(tmp_path, "loops", [0.0] * 3, [0.0] * 3, [0.0] * 3)
    assert got["core_res_mv"] == pytest.approx(list(CORE_MV), abs=0.01)
    assert got["vgsr_res_mv"] == pytest.approx(list(VGSR_MV), abs=0.01)


def test_a_block_without_the_sense_node_fails(tmp_path):
    net = standin(tmp_path / "without_sn.spice", [0.0] * 3, [0.0] * 3, [0.0] * 3, without=("sn",))
    with pytest.raises(ngspice.NgspiceError, match="ignored"):
        ngspice.run(bench.instance(ROOT / "benches/bias.sp", net), RUNS / "without_sn", FIGS, lists=LOOPS)
