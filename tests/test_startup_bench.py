# --------------------------------------------------------------------------------------------------------------
# test_startup_bench.py  the startup bench's arithmetic on a stand-in block
# --------------------------------------------------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

import pytest

from tensyn import bench, ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/startup.sp"
RUNS = ROOT / "build/tests/startup_bench"
SPEC = tomllib.loads((ROOT / "designs/ota5t/spec.toml").read_text())
TAIL_NOM_UA = SPEC["tail_nominal_ua"]
COPIES = ("ramp", "low", "high")
SIGNALS = ("tail", "core", "vgsr")
KEYS = [(copy, signal) for copy in COPIES for signal in SIGNALS]
TIMES = [f"t_{copy}_{signal}_us" for copy, signal in KEYS]
FINAL = {"tail": TAIL_NOM_UA, "core": 60.0, "vgsr": 560.0}
UNIT = {"tail": "u", "core": "m", "vgsr": "m"}
# T: time from the 1.62 V crossing (0.9 tramp) in the ramped copy, from the release in the other two
START = {"ramp": "(time - {0.9*tramp})", "low": "time", "high": "time"}
# a behavioural pwl() runs on along its first and last segments, hence the flat ends at -1 s and 1 s
# the 10 ms ramp steps 1 us, and a straight line between steps cuts across a waveform's corners
SLOW_STEP_US = 1.0


def entering(settle_us):
    """A straight rise from 0 at T = 0 that enters the 5% band at settle_us."""
    return f"pwl(T, -1, 0, 0, 0, {settle_us / 0.95:.9g}u, 1, 1, 1)"


def crossing_at(settle_us):
    """A rise from 0 at T = 0 whose straight last 4 us, 90% to 100%, cross into the 5% band at settle_us."""
    return f"pwl(T, -1, 0, 0, 0, {settle_us - 2:.9g}u, 0.9, {settle_us + 2:.9g}u, 1, 1, 1)"


def standin(path, shapes=(), finals=(), without=()):
    """shapes: {(copy, signal): waveform of T, 1 at the end}; finals: {(copy, signal): uA or mV}."""
    shapes = {**{key: entering(0.5) for key in KEYS}, **dict(shapes)}
    finals = {**{(copy, signal): FINAL[signal] for copy, signal in KEYS}, **dict(finals)}

    def source(signal):
        one = {copy: f"{finals[copy, signal]:.9g}{UNIT[signal]} * ({shapes[copy, signal]})".replace("T", START[copy])
               for copy in COPIES}
        if "sn" in without:
            return f"v(st) > 0.9 ? ({one['low']}) : ({one['ramp']})"
        return f"v(st) > 0.9 ? (v(sn) > 0.9 ? ({one['high']}) : ({one['low']})) : ({one['ramp']})"

    lines = ["* test stand-in for the startup bench: set waveforms (a test circuit, not a design)",
             ".subckt ota5t vinp vinn vout vdd_stage vdd_bias vss ispare_a ispare_b",
             "Rin vinp vss 1meg", "Rout vout vss 1meg", "Ra ispare_a vss 1meg", "Rb ispare_b vss 1meg",
             "Rn n1 vss 1meg", "Rp p1 vss 1meg", "Rx xv vss 1meg", "Rv pv vss 1meg",
             # st keeps the supply of t = 0 for the whole run (1 s), sn its .ic
             "Rst vdd_bias st 1G", "Cst st vss 1n"]
    if "sn" not in without:
        lines += ["Rsn sn vss 1G", "Csn sn vss 1n"]
    lines.append(f"Btail vdd_stage vss I = {source('tail')}")
    if "rs" not in without:
        lines.append(f"Bcore rs vss V = {source('core')}")
    lines += [f"Bvgsr yv vss V = {source('vgsr')}", ".ends", ""]
    path.write_text("\n".join(lines))
    return path


def run(tmp_path, name, shapes=(), finals=(), without=(), band_pct=None):
    """({figure: [values]}, [void lines]) of one run; each of the nine times is printed once."""
    net = standin(tmp_path / f"{name}.spice", shapes, finals, without)
    deck = bench.instance(DECK, net)
    if band_pct is not None:
        # after the deck's own default, where signoff puts a corner's parameters: the last .param wins
        body, end = re.match(r"(?s)(.*\n)(\.end\s*)\Z", deck).groups()
        deck = f"{body}.param tail_band_pct = {band_pct:g}\n{end}"
    log = ngspice.run_log(deck, RUNS / name)
    figures = ngspice.parse_figures(log)
    for name in TIMES:
        assert len(figures.get(name, [])) == 1, f"{name} printed {len(figures.get(name, []))} times"
    return figures, re.findall(r"(?m)^startup void: .*$", log)


def one(figures, name):
    assert len(figures.get(name, [])) == 1, f"{name} printed {len(figures.get(name, []))} times"
    return figures[name][0]


def assert_void(got, void, cause, slow_too=False):
    fast = [line for line in void if "10 ms" not in line]
    slow = [line for line in void if "10 ms" in line]
    assert "t_us" not in got
    assert len(fast) == 1 and cause in fast[0], void
    if slow_too:
        assert "t_slow_us" not in got
        assert len(slow) == 1 and cause in slow[0], void
    else:
        assert slow == [], void
        assert len(got.get("t_slow_us", [])) == 1


def test_floors_equal_the_loop_rows():
    deck = DECK.read_text()
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/ota5t.toml").read_text())["spec"]}
    for param, row in (("core_floor_mv", "core_loop"), ("vgsr_floor_mv", "vgsr_loop")):
        found = re.findall(rf"(?m)^\.param {param} = (\S+)$", deck)
        assert len(found) == 1, f"{param}: {len(found)} definitions in {DECK.name}"
        assert float(found[0]) == rows[row]["min"]
        assert rows[row]["unit"] == "mV"


def test_first_order_settle_from_the_crossing(tmp_path):
    got, void = run(tmp_path, "first_order", {("ramp", "tail"): "(T > 0 ? 1 - exp(-T/1.8u) : 0)"})
    assert void == []
    # 1.8 us ln 20 = 5.392 us, less 0.001 us for the final value read at 19.9 us
    assert one(got, "t_ramp_tail_us") == pytest.approx(5.391, abs=0.005)
    assert one(got, "t_us") == pytest.approx(5.391, abs=0.005)
    assert one(got, "t_slow_us") == pytest.approx(5.391, abs=SLOW_STEP_US)


def test_first_order_settle_of_a_released_loop(tmp_path):
    got, void = run(tmp_path, "first_order_released", {("high", "vgsr"): "(1 - exp(-T/1.8u))"})
    assert void == []
    assert one(got, "t_high_vgsr_us") == pytest.approx(5.391, abs=0.005)
    assert one(got, "t_us") == pytest.approx(5.391, abs=0.005)


def test_overshoot_reads_its_last_exit(tmp_path):
    # up to 110% at 1 us, held to 5 us, back to 100% at 7 us: inside 105% from 6 us
    got, void = run(tmp_path, "overshoot", {("ramp", "core"): "pwl(T, -1, 0, 0, 0, 1u, 1.1, 5u, 1.1, 7u, 1, 1, 1)"})
    assert void == []
    assert one(got, "t_ramp_core_us") == pytest.approx(6.0, abs=0.005)
    assert one(got, "t_us") == pytest.approx(6.0, abs=0.005)
    assert one(got, "t_slow_us") == pytest.approx(6.0, abs=SLOW_STEP_US)


def test_settled_before_the_crossing_reads_zero(tmp_path):
    early = "pwl(T, -1, 0, -8u, 0, -3u, 1, 1, 1)"
    got, void = run(tmp_path, "early", {("ramp", signal): early for signal in SIGNALS})
    assert void == []
    for signal in SIGNALS:
        assert one(got, f"t_ramp_{signal}_us") == 0
    assert one(got, "t_slow_us") == 0
    assert one(got, "t_us") == pytest.approx(0.5, abs=0.005)


BASE = dict(zip(KEYS, (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1)))


@pytest.mark.parametrize("latest", KEYS, ids=[f"{copy}_{signal}" for copy, signal in KEYS])
def test_the_latest_of_nine(tmp_path, latest):
    hands = {**BASE, latest: 3.0}
    got, void = run(tmp_path, f"latest_{latest[0]}_{latest[1]}", {key: entering(t) for key, t in hands.items()})
    assert void == []
    for (copy, signal), t in hands.items():
        assert one(got, f"t_{copy}_{signal}_us") == pytest.approx(t, abs=0.005)
    assert one(got, "t_us") == pytest.approx(3.0, abs=0.005)
    slow = max(hands["ramp", signal] for signal in SIGNALS)
    assert one(got, "t_slow_us") == pytest.approx(slow, abs=SLOW_STEP_US)


@pytest.mark.parametrize("latest", SIGNALS)
def test_the_latest_of_three_on_the_slow_ramp(tmp_path, latest):
    hands = {**{signal: 4.0 + 3.0 * n for n, signal in enumerate(SIGNALS)}, latest: 13.0}
    got, void = run(tmp_path, f"slow_{latest}", {("ramp", signal): crossing_at(t) for signal, t in hands.items()})
    assert void == []
    for signal, t in hands.items():
        assert one(got, f"t_ramp_{signal}_us") == pytest.approx(t, abs=0.005)
    assert one(got, "t_us") == pytest.approx(13.0, abs=0.005)
    assert one(got, "t_slow_us") == pytest.approx(13.0, abs=0.005)


# the ramped copy's crossing is at 0.9 us: 14.0 us from it is 14.9 us from t = 0
EDGE = {copy: 14.0 if copy == "ramp" else 14.9 for copy in COPIES}


@pytest.mark.parametrize("key,settle_us,voided", [
    *((key, EDGE[key[0]] + 0.2, True) for key in KEYS),
    (("low", "core"), 14.9, False), (("high", "tail"), 14.9, False), (("ramp", "vgsr"), 14.0, False)],
    ids=lambda v: "_".join(v) if isinstance(v, tuple) else str(v))
def test_settle_just_inside_and_past_15_us(tmp_path, key, settle_us, voided):
    got, void = run(tmp_path, f"late_{key[0]}_{key[1]}_{settle_us:g}", {key: entering(settle_us)})
    assert one(got, f"t_{key[0]}_{key[1]}_us") == pytest.approx(settle_us, abs=0.005)
    if voided:
        assert_void(got, void, "5% band")
    else:
        assert void == []
        assert one(got, "t_us") == pytest.approx(settle_us, abs=0.005)


@pytest.mark.parametrize("key,shape", [
    (("low", "core"), "(1 + 0.1*sin(6.28318531*T/2u))"),
    (("ramp", "tail"), "(1 + 0.1*sin(6.28318531*T/0.7u))"),
    (("high", "vgsr"), "pwl(T, -1, 0, 0, 0, 20u, 1, 1, 1)")])
def test_a_signal_that_never_settles_voids(tmp_path, key, shape):
    got, void = run(tmp_path, f"never_{key[0]}_{key[1]}", {key: shape})
    assert_void(got, void, "5% band", slow_too=key[0] == "ramp")
    assert one(got, f"t_{key[0]}_{key[1]}_us") > 15


@pytest.mark.parametrize("key,final,voided", [
    *((key, {"core": 29.9, "vgsr": 349.9}[key[1]], True) for key in KEYS if key[1] != "tail"),
    (("ramp", "core"), 0.005, True), (("high", "vgsr"), 0.005, True),
    (("high", "core"), 30.1, False), (("low", "vgsr"), 350.1, False)],
    ids=lambda v: "_".join(v) if isinstance(v, tuple) else str(v))
def test_loop_floors(tmp_path, key, final, voided):
    got, void = run(tmp_path, f"floor_{key[0]}_{key[1]}_{final:g}", finals={key: final})
    if voided:
        assert_void(got, void, "under its floor", slow_too=key[0] == "ramp")
    else:
        assert void == []
        assert one(got, "t_us") == pytest.approx(0.5, abs=0.005)


def test_a_flat_dead_loop_voids_without_a_failed_measure(tmp_path):
    # in the band from the release on: the measure must still find its crossing
    got, void = run(tmp_path, "flat_dead", {("low", "core"): "1"}, {("low", "core"): 0.005})
    assert_void(got, void, "under its floor")
    assert one(got, "t_low_core_us") < 0.02


@pytest.mark.parametrize("copy,error_pct,voided", [
    ("ramp", 30.0, True), ("low", -30.0, True), ("high", 25.2, True), ("low", -25.2, True),
    ("high", 24.8, False), ("ramp", -24.8, False)])
def test_final_tail_band(tmp_path, copy, error_pct, voided):
    tail_ua = TAIL_NOM_UA * (1 + error_pct / 100)
    got, void = run(tmp_path, f"tail_{copy}_{error_pct:+g}", finals={(copy, "tail"): tail_ua})
    if voided:
        assert_void(got, void, "% from its nominal", slow_too=copy == "ramp")
    else:
        assert void == []
        assert one(got, "t_us") == pytest.approx(0.5, abs=0.005)


def test_band_default_equals_the_tail_row():
    found = re.findall(r"(?m)^\.param tail_band_pct = (\S+)$", DECK.read_text())
    assert len(found) == 1, f"tail_band_pct: {len(found)} definitions in {DECK.name}"
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/ota5t.limits.toml").read_text())["spec"]}
    assert (-float(found[0]), float(found[0])) == (rows["tail_current"]["min"], rows["tail_current"]["max"])


@pytest.mark.parametrize("band_pct,copy,error_pct,voided", [
    (36, "ramp", -36.2, True), (36, "low", -35.8, False),
    (50, "high", 50.2, True), (50, "ramp", 49.8, False)])
def test_widened_tail_band(tmp_path, band_pct, copy, error_pct, voided):
    tail_ua = TAIL_NOM_UA * (1 + error_pct / 100)
    got, void = run(tmp_path, f"band_{band_pct}_{copy}_{error_pct:+g}", finals={(copy, "tail"): tail_ua},
                    band_pct=band_pct)
    if voided:
        assert_void(got, void, "% from its nominal", slow_too=copy == "ramp")
    else:
        assert void == []
        assert one(got, "t_us") == pytest.approx(0.5, abs=0.005)


@pytest.mark.parametrize("without", ["sn", "rs"])
def test_a_block_without_a_timed_net_fails(tmp_path, without):
    with pytest.raises(ngspice.NgspiceError):
        run(tmp_path, f"without_{without}", without=(without,))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run_log(bench.instance(DECK, tmp_path / "absent.spice"), RUNS / "absent")


def test_a_truncated_netlist_fails(tmp_path):
    net = standin(tmp_path / "truncated.spice")
    net.write_text(net.read_text().split("Btail")[0])
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(bench.instance(DECK, net), RUNS / "truncated", ["t_us"])
