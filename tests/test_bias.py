"""The reference's prediction from the tables (tensyn/bias.py) against ngspice on the schematic, and hand checks.

(a) The 15 points, flat resistor: tests/cases/reference.spice (the hand values) in a plain deck at each corner and
    temperature, .op; the core (M9), the VGS/R branch (M14) and the sum (M6) read on the fixture's 0 V ammeters,
    the tail and a spare on the sources that hold their drains (0.34 V, 0.9 V), the start-up's sense branch on
    M22's drain current. Tolerances (TOL, fractions of the simulated value): sum, tail and VGS/R 3%, sense 5%,
    spare 6%, core 8%. The core and the spare are wider because the kit
    shifts a corner's VT by a factor of the device's total W (delvto of the nfet's subcircuit), which a table of
    one 2 um finger cannot hold: at sf 27 C a 2-finger nfet carries 2.5% less a finger than the table's. A
    factor of 2, or a sense of temperature swapped (the sum moves 20 to 30% from -40 to 125 C), fails. Four
    decks at a time, one ngspice thread each.
(b) tt 125 C, card: the resistors' lengths scaled as the card scales the body, 0.0592 + (L - 0.0592) k(T), against
    predict(card=True); the flat prediction must miss the same simulation (the card matters there).
(c) Hand checks: R2 halved about doubles the VGS/R current; a missing, doubled or miswired role, a garbled device
    and a corner not built fail; the limits (segment length, M14's step past the VSB axis) just past each end.
"""
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from tensyn import bias, ngspice, tables

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests/cases/reference.spice"
RUNS = ROOT / "build/tests/bias"
TOL = {"i_sum": 0.03, "i_tail": 0.03, "i_vgsr": 0.03, "i_spare": 0.06, "i_core": 0.08, "i_sense": 0.05}
FIGS = {"i_core": "i_core_a", "i_vgsr": "i_vgsr_a", "i_sum": "i_sum_a", "i_tail": "i_tail_a", "i_spare": "i_spare_a",
        "i_sense": "i_sense_a"}
SENSE = bias.by_role(bias.HAND)["startup_sense_p"]["name"].lower()
JOBS = 4
BODY_OFFSET_UM = 0.0592      # the card's leff = l - 0.0592 um (.subckt sky130_fd_pr__res_xhigh_po)


def deck(corner, temp_c, netlist_path):
    return "\n".join([
        f"reference of ota5t at {corner} {temp_c} C: currents at the operating point",
        "* --- Include ---", *ngspice.header(corner, temp_c), f".include {netlist_path}",
        "* --- Parameters ---", ".param vdd = 1.8", f".param vtail = {bias.TAIL_VDS_V}",
        f".param vspare = {bias.SPARE_VDS_V}",
        "* --- Force ---", "Vdd vdd_bias 0 {vdd}", "Vt tail 0 {vtail}", "Va ispare_a 0 {vspare}",
        "Vb ispare_b 0 {vspare}",
        "* --- DUT ---", "X1 vdd_bias 0 nb tail ispare_a ispare_b reference",
        ".nodeset v(x1.n1)=0.6 v(x1.p1)=1.2 v(x1.pv)=1.0 v(x1.xv)=1.3 v(x1.sn)=0",
        "* --- Measures ---",
        "* --- Control ---", ".control", "op",
        "let i_core_a = i(v.x1.vic)", "let i_vgsr_a = i(v.x1.viv)", "let i_sum_a = i(v.x1.vis)",
        "let i_tail_a = -i(vt)", "let i_spare_a = -i(va)",
        f"let i_sense_a = abs(@m.x1.x{SENSE}.msky130_fd_pr__pfet_01v8_lvt[id])",
        *[f'echo "{f} = $&{f}"' for f in FIGS.values()], ".endc", ".end", ""])


def simulate(points, netlist_path, tag):
    def one(pt):
        c, t = pt
        return pt, ngspice.run(deck(c, t, netlist_path), RUNS / f"{tag}_{c}_{t}", list(FIGS.values()))
    with ThreadPoolExecutor(JOBS) as ex:
        return dict(ex.map(one, points))


def errors(pred, sim):
    return {k: pred[k] / sim[f] - 1 for k, f in FIGS.items()}


def judge(rows):
    """(key, point, error) of the worst error against its tolerance, and every failing (key, point, error)."""
    fails, worst = [], None
    for pt, err in rows:
        for k, e in err.items():
            if worst is None or abs(e) / TOL[k] > abs(worst[2]) / TOL[worst[0]]:
                worst = (k, pt, e)
            if not abs(e) <= TOL[k]:
                fails.append((k, pt, e))
    return worst, fails


def scaled(devices, temp_c, ts):
    """The device list with each resistor segment's length scaled as the card scales the body."""
    out = []
    for dev in devices:
        dev = dict(dev)
        if "segments" in dev:
            k = ts.resistor(dev["w_um"]).card_factor(temp_c)
            dev["l_um"] = round(BODY_OFFSET_UM + (dev["l_um"] - BODY_OFFSET_UM) * k, 6)
        out.append(dev)
    return out


# ---------------------------------------------------------------- (a) 15 points against ngspice

def test_fixture_is_the_hand_netlist():
    def elements(text):
        return [ln.strip() for ln in text.splitlines() if ln.strip() and not ln.startswith("*")]
    assert elements(FIXTURE.read_text()) == elements(bias.netlist(bias.HAND))


def test_fifteen_points_against_ngspice():
    t0 = time.perf_counter()
    sim = simulate(bias.POINTS, FIXTURE, "flat")
    t_sim = time.perf_counter() - t0
    pred = {(r["corner"], r["temp_c"]): r for r in bias.points(bias.HAND, False)}
    rows = [(pt, errors(pred[pt], sim[pt])) for pt in bias.POINTS]
    print(f"\nreference, hand values, flat resistor: predicted against ngspice ({t_sim:.1f} s for 15 decks)")
    print(f"{'point':8s} {'sum_pred_ua':>11s} {'sum_sim_ua':>10s} {'sum_err_pct':>11s} {'tail_pred_ua':>12s} "
          f"{'tail_sim_ua':>11s} {'tail_err_pct':>12s} {'spare_err_pct':>13s} {'core_err_pct':>12s} "
          f"{'vgsr_err_pct':>12s}")
    for pt, err in rows:
        p, s = pred[pt], sim[pt]
        print(f"{pt[0]}_{pt[1]:<5d} {p['i_sum'] * 1e6:11.3f} {s['i_sum_a'] * 1e6:10.3f} {100 * err['i_sum']:11.2f} "
              f"{p['i_tail'] * 1e6:12.3f} {s['i_tail_a'] * 1e6:11.3f} {100 * err['i_tail']:12.2f} "
              f"{100 * err['i_spare']:13.2f} {100 * err['i_core']:12.2f} {100 * err['i_vgsr']:12.2f}")
    worst, fails = judge(rows)
    print(f"worst: {worst[0]} at {worst[1][0]} {worst[1][1]} C, {100 * worst[2]:+.2f}% (tolerance "
          f"{100 * TOL[worst[0]]:g}%)")
    for k in FIGS:
        e = [err[k] for _, err in rows]
        i = int(np.argmax(np.abs(e)))
        print(f"{k}_err_pct_worst = {100 * e[i]:.3f}  ({rows[i][0][0]} {rows[i][0][1]} C)")
    assert not fails, f"outside tolerance: {fails}"
    # the sense of temperature at each corner: the sum from -40 to 125 C moves the same way
    for corner in tables.CORNERS:
        dp = pred[(corner, 125)]["i_sum"] - pred[(corner, -40)]["i_sum"]
        ds = sim[(corner, 125)]["i_sum_a"] - sim[(corner, -40)]["i_sum_a"]
        assert dp * ds > 0, f"{corner}: the sum moves {dp:+.3g} A predicted, {ds:+.3g} A simulated from -40 to 125 C"


# ---------------------------------------------------------------- (b) the card at one point

def test_card_at_one_point_against_ngspice(tmp_path):
    corner, temp_c = "tt", 125
    ts = tables.load(corner, temp_c)
    net = tmp_path / "reference_card.spice"
    net.write_text(bias.netlist(scaled(bias.HAND, temp_c, ts)))
    sim = simulate([(corner, temp_c)], net, "card")[(corner, temp_c)]
    card = bias.predict(bias.HAND, ts, temp_c, card=True)
    flat = bias.predict(bias.HAND, ts, temp_c, card=False)
    err = errors(card, sim)
    print(f"\ntt 125 C card: " + " ".join(f"{k}_err_pct = {100 * e:.2f}" for k, e in err.items()))
    for k, e in err.items():
        assert abs(e) <= TOL[k], f"{k}: {100 * e:+.2f}% past {100 * TOL[k]:g}%"
    assert abs(flat["i_sum"] / sim["i_sum_a"] - 1) > 3 * TOL["i_sum"]


def test_card_is_the_flat_resistor_times_the_factor():
    ts = tables.load("ss", -40)
    r2 = bias.by_role(bias.HAND)["vgsr_res"]
    k = ts.resistor(0.35).card_factor(-40)
    assert k == pytest.approx(1.1720, abs=1e-4)
    assert bias.res_ohm(ts, r2, -40, True) == pytest.approx(k * bias.res_ohm(ts, r2, -40, False), rel=1e-12)


# ---------------------------------------------------------------- (c) hand checks

@pytest.fixture(scope="module")
def tt27():
    return tables.load("tt", 27)


def test_r2_halved_about_doubles_the_vgsr_current(tt27):
    hand = bias.predict(bias.HAND, tt27, 27)
    half = bias.predict(bias.with_sizes(bias.HAND, r2_um=19.0), tt27, 27)
    double = bias.predict(bias.with_sizes(bias.HAND, r2_um=76.0), tt27, 27)
    assert 1.8 < half["i_vgsr"] / hand["i_vgsr"] < 2.3
    assert 0.43 < double["i_vgsr"] / hand["i_vgsr"] < 0.56
    assert half["i_core"] == pytest.approx(hand["i_core"], rel=1e-6)      # the core does not see R2


def test_r1_halved_about_doubles_the_core_current(tt27):
    hand = bias.predict(bias.HAND, tt27, 27)
    half = bias.predict(bias.with_sizes(bias.HAND, r1_um=3.9), tt27, 27)
    assert 1.7 < half["i_core"] / hand["i_core"] < 2.4
    assert half["i_vgsr"] == pytest.approx(hand["i_vgsr"], rel=1e-6)


def test_tail_is_the_diode_mirrored(tt27):
    r = bias.predict(bias.HAND, tt27, 27)
    d = bias.by_role(bias.HAND)
    per_finger = r["i_sum"] / d["bias_diode"]["nf"]
    assert r["i_tail"] / d["tail"]["nf"] == pytest.approx(per_finger, rel=0.06)
    assert r["i_spare"] == pytest.approx(per_finger, rel=0.06)
    assert r["i_sum"] == pytest.approx(r["i_core_out"] + r["i_vgsr_out"], rel=1e-12)
    assert r["i_vgsr_out"] == pytest.approx(2 * r["i_vgsr"], rel=0.08)      # M18 is 2 x M16
    assert r["i_core_out"] == pytest.approx(r["i_core"] / 4, rel=0.08)      # M13 is M11 / 4
    assert r["m14_vsb_past_axis"] == 0.0


def _without(role):
    return [d for d in bias.HAND if d["role"] != role]


@pytest.mark.parametrize("role", ["startup_vgsr", "vgsr_res", "tail"])
def test_missing_role_fails(tt27, role):
    with pytest.raises(bias.BiasError, match=role):
        bias.predict(_without(role), tt27, 27)


def test_doubled_role_fails(tt27):
    extra = dict(bias.by_role(bias.HAND)["spare_a"], name="M99")
    with pytest.raises(bias.BiasError, match="spare_a twice"):
        bias.predict(bias.HAND + [extra], tt27, 27)


def test_miswired_role_fails(tt27):
    devs = [dict(d, pins={**d["pins"], "g": "yv", "s": "xv"}) if d["role"] == "vgsr_follower" else d
            for d in bias.HAND]
    with pytest.raises(bias.BiasError, match="M14"):
        bias.predict(devs, tt27, 27)


@pytest.mark.parametrize("change", [{"nf": 0}, {"l_um": 1.1}, {"nf": 2.5}, {"model": "sky130_fd_pr__pfet_01v8"}])
def test_garbled_device_fails(tt27, change):
    devs = [dict(d, **change) if d["name"] == "M16" else d for d in bias.HAND]
    with pytest.raises(bias.BiasError):
        bias.predict(devs, tt27, 27)


def test_corner_not_built_fails(tmp_path):
    with pytest.raises(tables.Uncharacterised, match="not built"):
        bias.points(bias.HAND, False, root=tmp_path)


def test_temperature_not_the_sets_fails(tt27):
    with pytest.raises(bias.BiasError, match="not the set's"):
        bias.predict(bias.HAND, tt27, 125)


def test_resistor_past_the_tables_fails(tt27):
    # R2 so short that the VGS/R loop would put more than the tables' VSB (and its step) on M14: refused
    with pytest.raises((tables.Uncharacterised, bias.BiasError)):
        bias.predict(bias.with_sizes(bias.HAND, r2_um=0.6), tt27, 27)


# ---------------------------------------------------------------- the limits, just past each end

def test_segments_limits():
    assert bias.segments(0.51) == (1, 0.51)
    with pytest.raises(bias.BiasError, match="drawable"):
        bias.segments(0.50)
    assert bias.segments(9.0) == (1, 9.0)
    assert bias.segments(9.02) == (2, 4.51)
    assert bias.segments(38.0) == (5, 7.6)
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(bias.BiasError):
            bias.segments(bad)


def test_follower_reads_the_table_to_the_axis_end_and_refuses_past_it(tt27):
    """No step past the VSB axis: M14 at the axis end (0.75 V) is read from the table, 1 uV past it refused."""
    n = tt27.device("nfet_01v8")
    top = float(n.vsb_v[-1])
    assert top == pytest.approx(0.75)
    at_top, past0 = bias.follower_vgs(n, 2.0, 0.5e-6, 0.4, top)
    assert float(past0) == 0.0
    assert float(at_top) == pytest.approx(float(n.vgs_for_id(2.0, 0.5e-6, 0.4, top)), abs=1e-9)
    with pytest.raises(tables.Uncharacterised, match="past the swept"):
        bias.follower_vgs(n, 2.0, 0.5e-6, 0.4, top + 1e-6)


def test_follower_sources_stay_on_the_axis():
    """At every point of the hand reference, flat and card, M14's VSB lies on the tables' axis."""
    for card in (False, True):
        for r in bias.points(bias.HAND, card):
            assert r["m14_vsb_past_axis"] == 0.0 and r["v_yv"] <= 0.75


def test_narrow_refuses_no_sign_change():
    with pytest.raises(bias.BiasError, match="no operating point"):
        bias.narrow(lambda x: x - 1.0, 2.0, 3.0, "test")
    with pytest.raises(bias.BiasError, match="no operating point"):
        bias.narrow(lambda x: x - 1.0, 0.1, 0.5, "test")
    assert bias.narrow(lambda x: np.log(x / 1e-6), 1e-8, 1e-5, "test") == pytest.approx(1e-6, rel=1e-5)


def test_narrow_leaves_out_refused_nodes():
    def residual(x, top=5.0):
        x = np.asarray(x, float)
        if np.any(x > top):
            raise tables.Uncharacterised(f"x = {float(x.max()):g} past {top:g}")
        return np.log(x / 2.0)
    assert bias.narrow(residual, 1.0, 10.0, "test") == pytest.approx(2.0, rel=1e-5)
    # the root past every node the tables hold: the refusal is raised, naming the loop
    with pytest.raises(tables.Uncharacterised, match="test: no operating point on the tables"):
        bias.narrow(lambda x: residual(x, top=1.5), 1.0, 10.0, "test")


@pytest.mark.parametrize("values,k,e", [([1.0, -3.0], 1, -3.0), ([-3.0, 1.0], 0, -3.0), ([2.0, -1.0], 0, 2.0),
                                        ([-1.0, 2.0], 1, 2.0)])
def test_worst_keeps_the_sign_in_both_orders(values, k, e):
    assert bias.worst(values) == (k, e)


@pytest.mark.parametrize("bad", [[], [1.0, float("nan")]])
def test_worst_and_centre_refuse_garbled(bad):
    with pytest.raises(bias.BiasError):
        bias.worst(bad)
    with pytest.raises(bias.BiasError):
        bias.centre(bad)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0]])
def test_centre_of_a_spread(values):
    assert bias.centre(values) == 2.0


def test_core_only_is_centred_on_the_nominal():
    pts = [{"i_core": 1e-6}, {"i_core": 3e-6}]
    assert bias.core_only(pts) == pytest.approx([-0.5, 0.5])
    assert bias.core_only(pts[::-1]) == pytest.approx([0.5, -0.5])


@pytest.mark.parametrize("order", [0, 1])
def test_pick_takes_the_least_worse_case_in_saturation(order):
    m = bias.SAT_MARGIN_V
    rows = [{"spare_err_worst": 0.04, "sat_worst": 0.2, "nf6": 1},
            {"spare_err_worst": -0.03, "sat_worst": m, "nf6": 2},             # at the margin: held
            {"spare_err_worst": 0.01, "sat_worst": m - 1e-6, "nf6": 3}]       # just under it: left out
    rows = rows if order == 0 else rows[::-1]
    assert bias.pick(rows)["nf6"] == 2
    with pytest.raises(bias.BiasError, match="saturation"):
        bias.pick([dict(r, sat_worst=m - 1e-6) for r in rows])


def _pts(pull, lift=1e6, share=1e-9):
    return [{"sense_pull": p, "sense_lift": lift, "inject_share": share} for p in pull]


@pytest.mark.parametrize("pull,nf", [([2.0, 3.0], 4), ([3.0, 2.0], 4), ([1.99, 3.0], 5), ([3.0, 1.99], 5),
                                     ([8.0, 9.0], 1), ([0.5, 9.0], 16)])
def test_sense_fingers_take_the_least_pull(pull, nf):
    # HAND has 4 fingers of M20: a pull of 2.0 there is the least that meets SENSE_PULL_MIN = 2
    assert bias.by_role(bias.HAND)["startup_sense_n"]["nf"] == 4
    assert bias.sense_fingers(bias.HAND, _pts(pull)) == nf


def test_sense_fingers_limits():
    with pytest.raises(bias.BiasError, match="fingers"):
        bias.sense_fingers(bias.HAND, _pts([0.49, 9.0]))          # 17 fingers
    assert bias.sense_fingers(bias.HAND, _pts([2.0], lift=bias.SENSE_LIFT_MIN)) == 4
    with pytest.raises(bias.BiasError, match="leaks"):
        bias.sense_fingers(bias.HAND, _pts([2.0], lift=bias.SENSE_LIFT_MIN * 0.999))
    with pytest.raises(bias.BiasError, match="leaks"):         # more fingers leak more
        bias.sense_fingers(bias.HAND, _pts([1.0], lift=bias.SENSE_LIFT_MIN * 1.5))
    assert bias.sense_fingers(bias.HAND, _pts([2.0], share=bias.INJECT_SHARE_MAX)) == 4
    with pytest.raises(bias.BiasError, match="injector"):
        bias.sense_fingers(bias.HAND, [{"sense_pull": 2.0, "sense_lift": 1e6, "inject_share": 1e-9},
                                       {"sense_pull": 3.0, "sense_lift": 1e6, "inject_share": 0.0101}])


def test_startup_figures_at_one_set(tt27):
    r = bias.predict(bias.HAND, tt27, 27)
    assert r["sense_pull"] >= bias.SENSE_PULL_MIN
    assert r["sense_lift"] >= bias.SENSE_LIFT_MIN
    assert r["inject_share"] < bias.INJECT_SHARE_MAX
    # M22 (W 2 L 4) shares M16's gate (W 2 L 2): about half the VGS/R current
    assert 0.3 < r["i_sense"] / r["i_vgsr"] < 0.6


def test_sat_worst_is_the_least_headroom(tt27):
    r = bias.predict(bias.HAND, tt27, 27)
    assert r["sat_worst"] == min(r["headroom"].values())
    assert r["headroom"][r["sat_worst_at"]] == r["sat_worst"]
    assert set(r["headroom"]) == {d["name"] for d in bias.HAND if d["model"] != bias.RES
                                  and d["role"] not in bias.STARTUP}


# ---------------------------------------------------------------- the sizing

@pytest.fixture(scope="module")
def sized():
    t0 = time.perf_counter()
    out = bias.size_reference(14.7e-6, 2.2e-6, nf6_counts=(2, 3), log=print)
    print(f"size_reference: {time.perf_counter() - t0:.1f} s")
    return out


def test_sizing_centres_the_unit_finger(sized):
    devs = bias.by_role(sized["devices"])
    for role in ("core_res", "vgsr_res"):
        assert devs[role]["l_um"] >= bias.SEG_MIN_UM
        assert devs[role]["l_um"] * 100 == pytest.approx(round(devs[role]["l_um"] * 100), abs=1e-9)
    assert len(sized["points"]) == 30
    spare = [r["i_spare"] for r in sized["points"]]
    assert bias.centre(spare) == pytest.approx(2.2e-6, rel=0.01)
    tt27 = next(r for r in sized["points"] if (r["corner"], r["temp_c"], r["card"]) == ("tt", 27, False))
    assert tt27["i_core_out"] / tt27["i_sum"] == pytest.approx(bias.CORE_SHARE, abs=0.01)
    assert min(r["sat_worst"] for r in sized["points"]) >= bias.SAT_MARGIN_V
    for key in ("tail", "bias_diode"):
        assert isinstance(devs[key]["nf"], int) and devs[key]["nf"] >= 1
    # the sized list draws: its netlist names every segment
    text = bias.netlist(sized["devices"])
    assert len(re.findall(r"^XR2_\d+ ", text, re.M)) == devs["vgsr_res"]["segments"]
    assert math.isfinite(sized["spare_err_worst"]) and abs(sized["spare_err_worst"]) < 0.25


def test_sized_reference_against_ngspice(sized, tmp_path):
    net = tmp_path / "reference_sized.spice"
    net.write_text(bias.netlist(sized["devices"]))
    sim = simulate(bias.POINTS, net, "sized")
    pred = {(r["corner"], r["temp_c"]): r for r in sized["points"] if not r["card"]}
    rows = [(pt, errors(pred[pt], sim[pt])) for pt in bias.POINTS]
    print("\nsized reference, flat: predicted against ngspice")
    for pt, err in rows:
        print(f"{pt[0]}_{pt[1]:<5d} tail_pred_ua = {pred[pt]['i_tail'] * 1e6:.3f} tail_sim_ua = "
              f"{sim[pt]['i_tail_a'] * 1e6:.3f} " + " ".join(f"{k}_err_pct = {100 * e:.2f}" for k, e in err.items()))
    worst, fails = judge(rows)
    print(f"worst: {worst[0]} at {worst[1][0]} {worst[1][1]} C, {100 * worst[2]:+.2f}%")
    assert not fails, f"outside tolerance: {fails}"


# ---------------------------------------------------------------- tensyn bias

def test_cli_prints_the_table_and_figures(capsys):
    from tensyn import cli, ngspice as ng
    assert cli.main(["bias", str(ROOT / "designs/ota5t/spec.toml"), "--hand"]) == 0
    out = capsys.readouterr().out
    rows = [ln for ln in out.splitlines() if re.match(r"^(tt|ss|ff|sf|fs)_-?\d+ ", ln)]
    assert len(rows) == 15
    figs = ng.parse_figures(out)
    for name in ("tail_flat_err_pct_worst", "tail_card_err_pct_worst", "bmr_flat_err_pct_worst",
                 "bmr_card_err_pct_worst", "tail_err_pct_worst", "bmr_err_pct_worst", "r1_um", "r2_um", "sat_worst_v"):
        assert len(figs[name]) == 1 and math.isfinite(figs[name][0]), name
    # the hand values: M5 of 8 fingers carries 17.01 uA at tt 27 C flat (against ngspice's 17.02 uA)
    import tomllib
    nominal_ua = tomllib.loads((ROOT / "designs/ota5t/spec.toml").read_text())["tail_nominal_ua"]
    tt27 = next(ln for ln in rows if ln.startswith("tt_27 ")).split()
    assert float(tt27[1]) == pytest.approx(17.013, abs=0.01)
    assert float(tt27[2]) == pytest.approx(100 * (float(tt27[1]) / nominal_ua - 1), abs=0.01)


@pytest.mark.parametrize("text", ["power_uw = 100.0\nad = 30.0\nugb_mhz = 30.0\nnoise_nv = 20.0\ncl_pf = 0.5\n",
                                  "tail_nominal_ua = 14.7\n"])
def test_cli_refuses_a_spec_without_the_bias(tmp_path, capsys, text):
    from tensyn import cli
    spec = tmp_path / "spec.toml"
    spec.write_text(text)
    assert cli.main(["bias", str(spec), "--hand"]) == 2
    assert "tensyn bias:" in capsys.readouterr().err


def test_cli_refuses_a_missing_spec(tmp_path, capsys):
    from tensyn import cli
    assert cli.main(["bias", str(tmp_path / "none.toml"), "--hand"]) == 2
