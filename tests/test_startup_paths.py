"""Each start-up path of the reference draws under 1% of its loop's current once the loop runs, and the core's
sense node sn sits under 50 mV, at all 15 points, on ota5t's schematic netlist after a supply ramp.

The core's path is the injector from p1 to n1 (startup_inject), the VGS/R branch's the diode from pv to xv
(startup_vgsr); the loops' currents are those of core_diode and vgsr_follower. Device names are read from the
design record by role. A run whose figures do not print fails.
"""
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tensyn import ngspice

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/tests/startup_paths"
POINTS = [(c, t) for c in ngspice.CORNERS for t in (-40, 27, 125)]
SHARE_MAX = 0.01
SENSE_MAX_V = 0.05


def names():
    rec = tomllib.loads((ROOT / "designs/ota5t/design.toml").read_text())
    return {d["role"]: d["name"].lower() for d in rec["device"]}


def deck(corner, temp_c, n):
    i = lambda name: f"@m.xdut.x{name}.msky130_fd_pr__nfet_01v8[id]"
    return "\n".join([
        "ota5t start-up paths: each path's current over its loop's, at the end of a supply ramp",
        *ngspice.header(corner, temp_c),
        f".include {ROOT / 'designs/ota5t/ota5t.spice'}",
        "Vstage vdd_stage 0 pwl(0 0 1u 1.8)", "Vbias vdd_bias 0 pwl(0 0 1u 1.8)", "Vcm vcm 0 pwl(0 0 1u 0.95)",
        "Va ispare_a 0 pwl(0 0 1u 0.9)", "Vb ispare_b 0 pwl(0 0 1u 0.9)", "Rfb vout vcm 1", "Cl vout 0 0.5p",
        "Xdut vcm vout vout vdd_stage vdd_bias 0 ispare_a ispare_b ota5t",
        ".options method=gear",
        ".control",
        f"save {i(n['core_diode'])} {i(n['startup_inject'])} {i(n['vgsr_follower'])} {i(n['startup_vgsr'])} v(xdut.sn)",
        "tran 10n 20u",
        f"meas tran icore find {i(n['core_diode'])} at=19.9u",
        f"meas tran isc find {i(n['startup_inject'])} at=19.9u",
        f"meas tran ivgsr find {i(n['vgsr_follower'])} at=19.9u",
        f"meas tran isv find {i(n['startup_vgsr'])} at=19.9u",
        "meas tran vsn find v(xdut.sn) at=19.9u",
        "let core_share = abs(isc)/icore",
        "let vgsr_share = abs(isv)/ivgsr",
        'echo "core_ua = $&icore"', 'echo "core_share = $&core_share"', 'echo "vgsr_share = $&vgsr_share"',
        'echo "sense_v = $&vsn"',
        ".endc", ".end", ""])


@pytest.fixture(scope="module")
def shares():
    n = names()

    def one(pt):
        return pt, ngspice.run(deck(*pt, n), RUNS / f"{pt[0]}_{pt[1]}", ["core_ua", "core_share", "vgsr_share", "sense_v"])
    with ThreadPoolExecutor(4) as ex:
        return dict(ex.map(one, POINTS))


def test_each_path_under_one_percent_of_its_loop(shares):
    worst_c = max(shares, key=lambda p: shares[p]["core_share"])
    worst_v = max(shares, key=lambda p: shares[p]["vgsr_share"])
    print(f"core_startup_share_pct = {100 * shares[worst_c]['core_share']:.4g} at {worst_c}")
    print(f"vgsr_startup_share_pct = {100 * shares[worst_v]['vgsr_share']:.4g} at {worst_v}")
    for pt, f in shares.items():
        assert f["core_ua"] > 0, f"{pt}: the core does not run"
        assert f["core_share"] < SHARE_MAX, f"{pt}: the core's start-up draws {100 * f['core_share']:.3g}%"
        assert f["vgsr_share"] < SHARE_MAX, f"{pt}: the VGS/R start-up draws {100 * f['vgsr_share']:.3g}%"


def test_sense_node_low_once_the_core_runs(shares):
    """The tables size M20 so that sn sits under 50 mV (bias.SENSE_PULL_MIN at the axis' first VDS)."""
    worst = max(shares, key=lambda p: shares[p]["sense_v"])
    print(f"sense_mv_greatest = {1e3 * shares[worst]['sense_v']:.4g} at {worst}")
    for pt, f in shares.items():
        assert 0 <= f["sense_v"] < SENSE_MAX_V, f"{pt}: sn at {1e3 * f['sense_v']:.3g} mV with the core running"
