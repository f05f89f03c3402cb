"""The sizing procedure (tensyn/stage.py) on the real tt 27 C tables: its predictions against a second
simulation, each refusal with its binding constraint and numbers, every grid L before a refusal (second review
S2), the least-power edge, and the specification's tail nominal (design review DR13, R6).

The tables are built by the sweep if they are not there (a missing sweep fails, never skips). Robust mode is
not run here (it reads all 15 sets; `make size` runs it for ota5t and sign-off's [[rebuilt]] holds its record).
"""
import tomllib
from pathlib import Path

import pytest

from tensyn import bench, ngspice, spec, stage, sweep, tables

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/tests/stage"
RECORD = ROOT / "designs/ota5t/design.toml"
NETLIST = ROOT / "designs/ota5t/ota5t.spice"


@pytest.fixture(scope="module")
def sets():
    sweep.ensure_set("tt", 27, tables.ROOT, runs=RUNS / "sweep")
    return {}


def stage_spec(**kw):
    base = {"power_uw": 100.0, "ad": 30.0, "ugb_mhz": 30.0, "noise_nv": 20.0, "cl_pf": 0.5}
    base.update(kw)
    return spec.check(base)


def refusal(s, sets):
    with pytest.raises(stage.Refused) as err:
        stage.size(s, sets=sets)
    return err.value


# ---------------------------------------------------------------- predictions against a second simulation

def wired_netlist():
    """The committed schematic with the record's drawn capacitance (wire_*_ff of [predicted]) from each stage net
    to vss, as the prediction counts it."""
    pred = tomllib.loads(RECORD.read_text())["predicted"]
    caps = [f"Cdrawn_{net} {net} vss {pred[f'wire_{net}_ff']:g}f" for net in stage.WIRED]
    text = NETLIST.read_text()
    head, sep, tail = text.rpartition("\n.ends")
    assert sep, f"{NETLIST}: no .ends"
    path = RUNS / "wired" / "ota5t.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(head + "\n" + "\n".join(caps) + sep + tail)
    return path


@pytest.fixture(scope="module")
def sim_tt27():
    got = {}
    got.update(ngspice.run(bench.instance(ROOT / "benches/ac.sp", NETLIST), RUNS / "ac", ["ad", "ugb_mhz"]))
    got.update(ngspice.run(bench.instance(ROOT / "benches/noise.sp", NETLIST), RUNS / "noise", ["vin_10mhz_nv"]))
    got.update(ngspice.run(bench.instance(ROOT / "benches/power.sp", NETLIST), RUNS / "power", ["total_uw"]))
    wired = ngspice.run(bench.instance(ROOT / "benches/ac.sp", wired_netlist()), RUNS / "ac_wired", ["ugb_mhz"])
    got["ugb_wired_mhz"] = wired["ugb_mhz"]
    return got


UGB_TOL = 0.04


def test_predicted_against_the_schematic_at_tt27(sim_tt27):
    """The committed record's [predicted] figures (tt 27 C, the fixture's point) against the schematic in the
    sign-off benches: Ad within 5%, UGB within 4% (the schematic given the drawn capacitance that the record
    counts), noise within 5%, power within 3% (a factor of 2, a dropped mirror pole or a dropped load factor
    would not pass: eq. 6.1 alone reads 5% over the schematic with the drawn capacitance; the last lines hold the
    UGB tolerance under what eq. 6.1 alone reads, and the drawn capacitance worth more than the tolerance)."""
    pred = tomllib.loads(RECORD.read_text())["predicted"]
    print(f"ad {pred['ad']} / {sim_tt27['ad']}, ugb_mhz {pred['ugb_mhz']} / {sim_tt27['ugb_wired_mhz']} (bare "
          f"{sim_tt27['ugb_mhz']}), noise_nv {pred['noise_nv']} / {sim_tt27['vin_10mhz_nv']}, power_uw "
          f"{pred['power_uw']} / {sim_tt27['total_uw']}")
    assert pred["ad"] == pytest.approx(sim_tt27["ad"], rel=0.05)
    assert pred["ugb_mhz"] == pytest.approx(sim_tt27["ugb_wired_mhz"], rel=UGB_TOL)
    assert pred["noise_nv"] == pytest.approx(sim_tt27["vin_10mhz_nv"], rel=0.05)
    assert pred["power_uw"] == pytest.approx(sim_tt27["total_uw"], rel=0.03)
    assert pred["ugb_eq_6_1_mhz"] > (1 + UGB_TOL) * sim_tt27["ugb_wired_mhz"], \
        "eq. 6.1 alone would pass the UGB tolerance: a dropped mirror pole would not be caught; recheck"
    assert sim_tt27["ugb_mhz"] > (1 + UGB_TOL) * sim_tt27["ugb_wired_mhz"], \
        "the drawn capacitance moves UGB by less than the tolerance: leaving it out would not be caught; recheck"


# ---------------------------------------------------------------- refusals with their numbers

def test_gain_beyond_every_l(sets):
    err = refusal(stage_spec(ad=1000.0, ugb_mhz=1.0), sets)
    assert err.binding == "gain"
    assert "Ad reaches at most" in str(err) and "every grid L and load tried: 330 (Li, Ll, load)" in str(err)
    assert err.best["figure"] == "ad" and "ad at best" in str(err)


def test_flicker_floor(sets):
    """5 nV/rtHz at 10 kHz and 50 uW: flicker alone fills the budget at every (Li, Ll, load) that meets the gain;
    the least, 6.72 nV/rtHz, at the longest and widest pair (design review DR2)."""
    err = refusal(stage_spec(power_uw=50.0, ad=10.0, ugb_mhz=1.0, noise_nv=5.0, noise_freq_mhz=0.01), sets)
    assert err.binding == "flicker floor"
    assert "flicker alone reads at least" in str(err) and "against 5 nV/rtHz" in str(err)
    assert err.best["figure"] == "flicker_nv" and err.best["value"] == pytest.approx(6.72, abs=0.005)
    assert "noise 0" not in str(err) and "refused: flicker floor 293, gain 6, tables 31" in str(err)


def test_noise_past_the_floor_named_noise(sets):
    """1 nV/rtHz at 10 MHz and 50 uW: some (Li, Ll, load) pass the flicker floor and fall short of eq. 6.9's
    root, so the refusal is noise, with the least noise of those, 13.03 nV/rtHz."""
    err = refusal(stage_spec(power_uw=50.0, ad=10.0, ugb_mhz=1.0, noise_nv=1.0), sets)
    assert err.binding == "noise"
    assert "noise_nv at best 13.03 nV/rtHz against 1 nV/rtHz" in str(err)


def test_past_the_bound_names_the_bound(sets):
    """Ad 200 at 100 MHz (2e4 MHz) at 50 uW: past the loaded bound (1.8e4 MHz), shown with its ratio."""
    err = refusal(stage_spec(power_uw=50.0, ad=200.0, ugb_mhz=100.0), sets)
    assert err.binding == "bound"
    assert "beyond the loaded bound" in str(err) and "ratio 1.1" in str(err)


def test_out_of_saturation_at_vcm(sets):
    """vcm 0.6 V leaves the tail M5 no headroom at any length; the refusal names the device and its margin."""
    err = refusal(stage_spec(vcm_v=0.6), sets)
    assert err.binding == "saturation"
    assert "M5 has VDS - VDsat" in str(err) and "under 50 mV" in str(err)


def test_longer_l_before_refusing(sets):
    """Ad 60 at 100 uW: the shortest lengths refuse the gain, the sizing goes on to a longer grid L (second
    review, S2) and sizes there."""
    res = stage.size(stage_spec(ad=60.0, ugb_mhz=1.0), sets=sets)
    d = res["design"]
    assert d["refusals_before"].get("gain", 0) > 0
    assert d["l_i"] > 0.15
    assert res["nominal"]["ad"] >= 60.0


def test_furthest_refusal_in_both_orders():
    """The refusal that got furthest in the procedure is named, whichever L reached it first."""
    gain, noise = stage.Refused("gain", "a"), stage.Refused("noise", "b")
    assert stage.furthest([gain, noise]).binding == "noise"
    assert stage.furthest([noise, gain]).binding == "noise"
    first, second = stage.Refused("ugb", "first"), stage.Refused("ugb", "second")
    assert "first" in str(stage.furthest([first, second]))


def _best(figure, value, sense, l_i):
    return {"figure": figure, "value": value, "unit": "u", "goal": 1.0, "sense": sense,
            "design": {"l_i": l_i, "l_l": 1.0, "nf_i": 8, "nf_l": 2, "load_gm_id": 8.0}}


@pytest.mark.parametrize("figure, sense, worse, better", [("ad", "max", 9.2, 239.7), ("noise_nv", "min", 12.76, 9.37)])
def test_furthest_takes_the_best_figure_in_both_orders(figure, sense, worse, better):
    """Of refusals at the same step, the one with the best figure is named, with its design, in either order."""
    binding = {"ad": "gain", "noise_nv": "noise"}[figure]
    a = stage.Refused(binding, "at 0.15", _best(figure, worse, sense, 0.15))
    b = stage.Refused(binding, "at 4", _best(figure, better, sense, 4.0))
    for order in ([a, b], [b, a]):
        got = stage.furthest(order)
        assert got.best["value"] == better and got.best["design"]["l_i"] == 4.0
        assert f"{figure} at best {better:.4g}" in str(got) and "Li 4 um" in str(got)


def test_noise_past_the_flicker_floor_in_both_orders():
    """A noise refusal has passed the flicker floor: it is named over a flicker-floor refusal with a smaller
    figure (flicker 5.18 against noise 9.69 nV/rtHz: the two figures are not compared), in either order."""
    floor = stage.Refused("flicker floor", "at 0.25", _best("flicker_nv", 5.184, "min", 0.25))
    noise = stage.Refused("noise", "at 0.5", _best("noise_nv", 9.691, "min", 0.5))
    for order in ([floor, noise], [noise, floor]):
        got = stage.furthest(order)
        assert got.binding == "noise" and got.best["figure"] == "noise_nv" and got.best["value"] == 9.691
        assert "noise_nv at best 9.691" in str(got) and "Li 0.5 um" in str(got)


# ---------------------------------------------------------------- least power and the tail nominal

def test_least_power_edge(sets):
    """The least tail current meets every step (the noise step: gmi at the root of eq. 6.9); 0.5% less does not
    at the same load gm/ID (the bisection keeps it, and stops within 0.2%). The network's own noise at that point sits within 1% of the target: the
    step's budget leaves out the mirror's phase at 10 MHz, which robust mode holds with the network model."""
    s = stage_spec(noise_nv=15.0)
    env = stage.Env(tables.load("tt", 27), s)
    tg = spec.targets(s)
    i_star, d = stage.least_current(env, tg, stage.tail_current_max(s))
    assert d["gm_i"] >= d["gm_noise"] and d["ad"] >= tg["ad"] and d["ugb_hz"] >= tg["ugb_hz"]
    assert d["irn_v"] == pytest.approx(tg["irn_v"], rel=0.01)
    with pytest.raises(stage.Refused):
        stage.size_at(env, tg, i_star / 1.005, loads=(d["load_gm_id"],))


def test_tail_far_from_its_nominal_stops(sets):
    """With the stand-in bias, a sized tail more than 5% from tail_nominal_ua stops the sizing and names the
    value to write; the nominal moves only by a designer's edit (design review DR13, R6)."""
    err = refusal(stage_spec(tail_nominal_ua=14.7, spare_nominal_ua=2.2), sets)
    assert err.binding == "tail nominal"
    assert "more than 5% from tail_nominal_ua = 14.7" in str(err) and "write tail_nominal_ua =" in str(err)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss tensyn:noise_step_network: the noise step holds eq. 6.9's root on eq. 6.2's "
                          "thermal noise, and the stage's network reads the sized design 1.3% above the limit")
def test_sized_noise_within_its_limit(sets):
    """The sizing benchmark's worst case (doc/sizing.md): a design written as met must predict its noise within
    the limit."""
    s = stage_spec(power_uw=490.627, ad=10.5979, ugb_mhz=11.5769, noise_nv=5.19214)
    res = stage.size(s, sets=sets, margin=0.0)
    assert res["nominal"]["irn_v"] * 1e9 <= s["noise_nv"]
