# --------------------------------------------------------------------------------------------------------------
# test_verify.py  tensyn verify: the 15% comparison, the worst figure, the share and its misses, the pending list,
#                 the CSV reader, nearest, the stage's netlist against xschem's, the grid against its generator
# --------------------------------------------------------------------------------------------------------------
import importlib.util
import re
import types
from pathlib import Path

import numpy as np
import pytest

from tensyn import ngspice, spec, stage, verify

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/tests/verify"
SIM = {"ad": 60.0, "ugb_mhz": 145.0, "noise_nv": 10.8}
# a sized design of row 22 (158 uW, Ad 60, UGB 1 MHz, 20 nV/rtHz) at tt 27 C, for the deck without a figure
DESIGN = {"l_i": 0.25, "nf_i": 24, "l_l": 2.0, "nf_l": 24, "nf_t": 20, "ibias": 4.67e-6}


# ---------------------------------------------------------------- errors and within, at 15%

@pytest.mark.parametrize("fig", verify.FIGURES)
@pytest.mark.parametrize("ratio, ok", [(1.1501, False), (1.1499, True), (0.8499, False), (0.8501, True)])
def test_within_at_15pct(fig, ratio, ok):
    """One figure alone just past or just inside 15%, above and below; the other two exact."""
    pred = dict(SIM)
    pred[fig] = ratio * SIM[fig]
    errs = verify.errors(pred, SIM)
    assert errs[fig] == pytest.approx(ratio - 1, abs=1e-12)
    assert all(errs[f] == pytest.approx(0, abs=1e-12) for f in verify.FIGURES if f != fig)
    assert verify.within(errs) is ok


@pytest.mark.parametrize("value", [None, 0.0, -1.0, float("nan")])
@pytest.mark.parametrize("fig", verify.FIGURES)
def test_unprinted_or_zero_simulated_figure_is_an_error(fig, value):
    """A simulated figure missing, zero, negative or NaN is an error, never a zero error or a pass."""
    sim = dict(SIM)
    if value is None:
        del sim[fig]
    else:
        sim[fig] = value
    with pytest.raises(verify.VerifyError, match=f"simulated {fig}"):
        verify.errors(dict(SIM), sim)


# ---------------------------------------------------------------- the worst figure

def test_worst_noise_over_ad():
    assert verify.worst({"ad": 0.12, "ugb_mhz": 0.0, "noise_nv": -0.14}) == ("noise_nv", -0.14)


def test_worst_ad_over_noise():
    assert verify.worst({"ad": -0.14, "ugb_mhz": 0.0, "noise_nv": 0.12}) == ("ad", -0.14)


def test_worst_ugb_alone():
    assert verify.worst({"ad": 0.01, "ugb_mhz": -0.2, "noise_nv": 0.05}) == ("ugb_mhz", -0.2)


def test_worst_tie_takes_the_first_figure():
    assert verify.worst({"ad": -0.1, "ugb_mhz": 0.1, "noise_nv": 0.1}) == ("ad", -0.1)
    assert verify.worst({"ad": 0.0, "ugb_mhz": 0.1, "noise_nv": -0.1}) == ("ugb_mhz", 0.1)


# ---------------------------------------------------------------- the share and its misses

def _spec(n):
    return {"power_uw": 158.0, "ad": 60.0, "ugb_mhz": 1.0, "noise_nv": 20.0 + n, "cl_pf": 0.5}


def _sized(n, err_ad, meets=True):
    errs = {"ad": err_ad, "ugb_mhz": 0.02, "noise_nv": -0.03}
    pred = {f: SIM[f] * (1 + errs[f]) for f in verify.FIGURES}
    short = [] if meets else [("ad", SIM["ad"], SIM["ad"] * 1.01)]
    return {"row": n, "spec": _spec(n), "status": "sized", "design": dict(DESIGN), "pred": pred, "sim": dict(SIM),
            "errs": errs, "within": verify.within(errs), "worst": verify.worst(errs), "meets": meets,
            "short": short, "margins": {"ad": 0.03, "ugb": 0.03, "noise": 0.03},
            "held": {"ad": 0.031, "ugb": 0.5, "noise": 0.032}}


def _refused(n, meets_in_sim):
    cand = {"l_i": 0.5, "l_l": 1.0, "nf_i": 40, "nf_l": 8, "nf_t": 20, "shortfall": 0.04, "ad": 58.0,
            "ugb_mhz": 1.2, "noise_nv": 21.0, "ibias": 4e-6,
            "sim": {"ad": 61.0, "ugb_mhz": 1.3, "noise_nv": 19.0} if meets_in_sim else
                   {"ad": 55.0, "ugb_mhz": 1.3, "noise_nv": 19.0},
            "meets_in_simulation": meets_in_sim}
    return {"row": n, "spec": _spec(n), "status": "refused", "binding": "noise", "why": "noise: short",
            "n_meet_tables": 0, "candidates": [cand], "confirmed": not meets_in_sim}


def _error(n):
    return {"row": n, "spec": _spec(n), "status": "error", "why": "NgspiceError: figure ad_1 was not printed"}


@pytest.fixture
def results():
    """Rows 1 to 3 within, 4 sized and 20% off, 5 refused and confirmed, 6 refused with a candidate that meets
    all three in simulation (unconfirmed), 7 an error."""
    return [_sized(1, 0.05), _sized(2, -0.10), _sized(3, 0.149, meets=False), _sized(4, 0.20), _refused(5, False),
            _refused(6, True), _error(7)]


def test_summary_by_hand(results):
    """share = within / (sized + unconfirmed refusals + errors) = 3 / (4 + 1 + 1); misses 3 (under its
    specification in simulation), 4, 6 and 7."""
    summ = verify.summary(results)
    assert summ["n_rows"] == 7
    assert summ["n_feasible"] == 4
    assert summ["n_within_15pct"] == 3
    assert summ["n_sized_meeting_spec"] == 3
    assert summ["n_sized_missing_spec"] == 1
    assert summ["n_refused_confirmed"] == 1
    assert summ["n_refused_unconfirmed"] == 1
    assert summ["n_errors"] == 1
    assert summ["share"] == pytest.approx(3 / 6, abs=1e-15)
    assert [r["row"] for r in summ["misses"]] == [3, 4, 6, 7]


def test_summary_unconfirmed_refusal_counts(results):
    """The unconfirmed refusal alone moves the share: without it 3/5, with it 3/6; confirmed, it counts nowhere."""
    without = [r for r in results if r["row"] != 6]
    assert verify.summary(without)["share"] == pytest.approx(3 / 5, abs=1e-15)
    confirmed = [r for r in results if r["row"] != 6] + [_refused(6, False)]
    summ = verify.summary(confirmed)
    assert summ["share"] == pytest.approx(3 / 5, abs=1e-15)
    assert [r["row"] for r in summ["misses"]] == [3, 4, 7]


def test_summary_error_alone_is_a_miss():
    summ = verify.summary([_error(1)])
    assert summ["share"] == 0.0
    assert [r["row"] for r in summ["misses"]] == [1]


def test_lines_name_each_outcome(results):
    text = [verify.line(r) for r in results]
    assert "within 15%" in text[0] and "MISS 15%" in text[3]
    assert "sized at margin 3%" in text[0] and "held ad +3.10%" in text[0]
    assert "meets the specification" in text[0]
    assert "MISSES the specification: ad 60 against 60.6" in text[2]
    assert "refusal confirmed" in text[4]
    assert "MEETS" in text[5] and "refusal UNCONFIRMED" in text[5]
    assert "ERROR" in text[6] and "not printed" in text[6]
    assert len(verify.markdown(results, verify.summary(results), "tensyn verify x.csv")) == 2 + len(results)


def test_run_row_refusal_with_a_meeting_candidate_is_unconfirmed(monkeypatch, tmp_path):
    """run_row: a refusal whose nearest candidate meets all three in simulation is not confirmed (no ngspice:
    the sizing, the search and the simulation are stand-ins)."""
    def refuse(s, root, sets):
        raise stage.Refused("noise", "IRN 21 nV/rtHz against 20")
    cand = _refused(1, True)["candidates"][0]
    cand = {k: v for k, v in cand.items() if k not in ("sim", "meets_in_simulation")}
    monkeypatch.setattr(verify, "RUNS", tmp_path)
    monkeypatch.setattr(stage, "size", refuse)
    monkeypatch.setattr(stage, "least_power_met", lambda s, root, sets: (None, None))
    monkeypatch.setattr(stage, "Env", lambda ts, s: None)
    monkeypatch.setattr(verify, "_SETS", {("tt", 27): None})
    monkeypatch.setattr(verify, "nearest", lambda env, s, i_tail: ([dict(cand)], 0))
    monkeypatch.setattr(verify, "simulate", lambda designs, s, folder: {1: {"ad": 61.0, "ugb_mhz": 1.3,
                                                                           "noise_nv": 19.0}})
    s = spec.check(_spec(0))
    out = verify.run_row((1, s, ROOT / "build/tables"))
    assert out["status"] == "refused"
    assert out["candidates"][0]["meets_in_simulation"] is True
    assert out["confirmed"] is False
    summ = verify.summary([out])
    assert summ["n_refused_unconfirmed"] == 1 and summ["share"] == 0.0 and len(summ["misses"]) == 1


MEETS_SIM = {"ad": 61.0, "ugb_mhz": 1.3, "noise_nv": 19.0}
SHORT_SIM = {"ad": 55.0, "ugb_mhz": 1.3, "noise_nv": 19.0}


def _refusing_row(monkeypatch, tmp_path, candidates, sims, i_tail=None):
    """run_row on a refusal with stand-ins for the sizing, the search and the simulation (no ngspice)."""
    def refuse(s, root, sets):
        raise stage.Refused("noise", "IRN 21 nV/rtHz against 20")

    def simulate(designs, s, folder):
        simulated.append(len(designs))
        return {k: dict(v) for k, v in enumerate(sims, start=1)}
    simulated = []
    monkeypatch.setattr(verify, "RUNS", tmp_path)
    monkeypatch.setattr(stage, "size", refuse)
    monkeypatch.setattr(stage, "least_power_met", lambda s, root, sets: (None, None))
    monkeypatch.setattr(stage, "Env", lambda ts, s: None)
    monkeypatch.setattr(verify, "_SETS", {("tt", 27): None})
    monkeypatch.setattr(verify, "nearest", lambda env, s, i_tail: ([dict(c) for c in candidates], 0))
    monkeypatch.setattr(verify, "simulate", simulate)
    if i_tail is not None:
        monkeypatch.setattr(stage, "tail_current_max", lambda s: i_tail)
    out = verify.run_row((1, spec.check(_spec(0)), ROOT / "build/tables"))
    return out, simulated


def _candidate(k):
    cand = {k2: v for k2, v in _refused(1, True)["candidates"][0].items() if k2 not in ("sim", "meets_in_simulation")}
    return dict(cand, l_i=0.25 * (k + 1), shortfall=0.01 * (k + 1))


@pytest.mark.parametrize("where", [0, 1, 2])
def test_run_row_one_of_three_candidates_meets(monkeypatch, tmp_path, where):
    """Three candidates, only one meets in simulation, in each position: the refusal is unconfirmed."""
    sims = [MEETS_SIM if k == where else SHORT_SIM for k in range(3)]
    out, simulated = _refusing_row(monkeypatch, tmp_path, [_candidate(k) for k in range(3)], sims)
    assert simulated == [3]
    assert [c["meets_in_simulation"] for c in out["candidates"]] == [k == where for k in range(3)]
    assert out["confirmed"] is False
    assert verify.summary([out])["n_refused_unconfirmed"] == 1


def test_run_row_no_candidate_meets(monkeypatch, tmp_path):
    out, simulated = _refusing_row(monkeypatch, tmp_path, [_candidate(k) for k in range(3)], [SHORT_SIM] * 3)
    assert simulated == [3]
    assert out["confirmed"] is True
    assert verify.summary([out])["n_refused_confirmed"] == 1


def test_run_row_no_candidate_is_unconfirmed(monkeypatch, tmp_path):
    """No design in the tables to simulate: nothing confirms the refusal, so it is a miss."""
    out, simulated = _refusing_row(monkeypatch, tmp_path, [], [])
    assert simulated == []
    assert out["confirmed"] is False and "no candidate" in verify.line(out)
    summ = verify.summary([out])
    assert summ["n_refused_unconfirmed"] == 1 and len(summ["misses"]) == 1


@pytest.mark.parametrize("i_tail", [0.0, -1e-6])
def test_run_row_no_tail_current_is_unconfirmed(monkeypatch, tmp_path, i_tail):
    out, simulated = _refusing_row(monkeypatch, tmp_path, [_candidate(0)], [MEETS_SIM], i_tail=i_tail)
    assert simulated == []
    assert out["confirmed"] is False and "tail current" in verify.line(out)
    assert verify.summary([out])["n_refused_unconfirmed"] == 1


# ---------------------------------------------------------------- meets, a case past each limit

LIMITS = {"ad": 30.0, "ugb_mhz": 10.0, "noise_nv": 8.0}


def test_meets_at_each_limit():
    assert verify.meets(dict(LIMITS), LIMITS) is True


@pytest.mark.parametrize("fig, value", [("ad", 29.999), ("ugb_mhz", 9.999), ("noise_nv", 8.001)])
def test_meets_fails_just_past_one_limit(fig, value):
    """One figure just past its limit, the other two at theirs."""
    assert verify.meets(dict(LIMITS, **{fig: value}), LIMITS) is False


@pytest.mark.parametrize("fig, value", [("ad", 30.001), ("ugb_mhz", 10.001), ("noise_nv", 7.999)])
def test_meets_just_inside_one_limit(fig, value):
    assert verify.meets(dict(LIMITS, **{fig: value}), LIMITS) is True


def test_run_row_unprinted_figure_is_an_error_row(monkeypatch, tmp_path):
    """run_row: a simulation that did not print a figure makes the row an error (a miss), not a pass."""
    def unprinted(designs, s, folder):
        raise ngspice.NgspiceError(f"{folder}/grid.sp: figure noise_nv_1 was not printed")
    monkeypatch.setattr(verify, "RUNS", tmp_path)
    monkeypatch.setattr(verify, "simulate", unprinted)
    s = spec.check({"power_uw": 158, "ad": 60, "ugb_mhz": 1, "noise_nv": 20, "cl_pf": 0.5})
    out = verify.run_row((22, s, ROOT / "build/tables"))
    assert out["status"] == "error"
    assert "noise_nv_1 was not printed" in out["why"]
    assert [r["row"] for r in verify.summary([out])["misses"]] == [22]


# ---------------------------------------------------------------- the nearest designs, on the tt 27 C tables

ROW4 = {"power_uw": 50, "ad": 10, "ugb_mhz": 100, "noise_nv": 20, "cl_pf": 0.5}    # grid row 4, refused on UGB


@pytest.fixture(scope="module")
def row4():
    from tensyn import tables
    s = spec.check(dict(ROW4))
    env = stage.Env(tables.load("tt", 27, ROOT / "build/tables"), s)
    return env, s, stage.tail_current_max(s)


@pytest.fixture(scope="module")
def row4_all(row4):
    env, s, i_tail = row4
    return verify.nearest(env, s, i_tail, count=1000)


def _shortfall(c, s):
    return max(s["ad"] / c["ad"] - 1, s["ugb_mhz"] / c["ugb_mhz"] - 1, c["noise_nv"] / s["noise_nv"] - 1)


def test_nearest_least_shortfall_first(row4_all, row4):
    """Every (Li, Ll) of the grid ranked by shortfall, least first; each shortfall is the largest of the
    three figures' own shortfalls (the row is short of UGB, so UGB sets it)."""
    _, s, _ = row4
    ranked, n_meet = row4_all
    assert n_meet == 0
    assert len(ranked) == len(stage.length_pairs())
    short = [c["shortfall"] for c in ranked]
    assert short == sorted(short) and short[0] < short[-1]
    for c in ranked:
        assert c["shortfall"] == pytest.approx(_shortfall(c, s), rel=1e-9)
    assert ranked[0]["shortfall"] == pytest.approx(s["ugb_mhz"] / ranked[0]["ugb_mhz"] - 1, rel=1e-9)
    assert ranked[-1]["shortfall"] > 1.0 > 0.2 > ranked[2]["shortfall"]


# shortfall of each (Li, Ll), set by hand: Ad reads spec Ad / (1 + shortfall), UGB and noise meet
HAND_SHORT = {(0.15, 0.15): 0.30, (0.25, 0.5): 0.05, (0.5, 1.0): 0.20, (1.0, 1.0): 0.10}
HAND_ORDER = [(0.25, 0.5), (1.0, 1.0), (0.5, 1.0)]


class _Bad:
    def __init__(self, n):
        self.bad = np.zeros(n, bool)


def _hand_nearest(monkeypatch, pairs):
    s = {"ad": 20.0, "ugb_mhz": 1.0, "noise_nv": 10.0}

    def solve(env, l_i, nf, l_l, nf_l, i_tail, tail):
        short = np.full(nf.size, 0.9)
        short[3] = HAND_SHORT[(l_i, l_l)]
        return ({"ad": s["ad"] / (1 + short), "ugb_hz": np.full(nf.size, 2e6), "irn_v": np.full(nf.size, 5e-9),
                 "vs": np.zeros(nf.size)}, _Bad(nf.size))

    monkeypatch.setattr(stage, "length_pairs", lambda: list(pairs))
    monkeypatch.setattr(stage, "planned_tail", lambda env, i: {"nf_t": 8})
    monkeypatch.setattr(stage, "load_fingers", lambda env, l_l, i, gm_id: 2)
    monkeypatch.setattr(stage, "solve", solve)
    monkeypatch.setattr(stage, "ibias_for", lambda *a: 0.0)
    return verify.nearest(types.SimpleNamespace(), s, 50e-6)


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_nearest_returns_the_least_three_in_either_order(monkeypatch, order):
    """Four (Li, Ll) of unequal shortfalls set by hand, given in both orders: the least three, least first."""
    pairs = list(HAND_SHORT) if order == "given" else list(reversed(HAND_SHORT))
    three, n_meet = _hand_nearest(monkeypatch, pairs)
    assert [(c["l_i"], c["l_l"]) for c in three] == HAND_ORDER
    assert [c["shortfall"] for c in three] == pytest.approx([0.05, 0.10, 0.20], abs=1e-12)
    assert all(c["nf_i"] == 4 * stage.PAIR_STEP for c in three)
    assert n_meet == 0


# ---------------------------------------------------------------- the pending list

def test_unlisted_miss_and_share(results):
    summ = verify.summary(results)
    rows = ["tensyn:grid40:3", "tensyn:grid40:4", "tensyn:grid40:6", "tensyn:grid40:7"]
    assert verify.unlisted(summ, set()) == rows + ["tensyn:grid40"]
    assert verify.unlisted(summ, set(rows)) == ["tensyn:grid40"]
    assert verify.unlisted(summ, {"tensyn:grid40"}) == rows
    assert verify.unlisted(summ, {"tensyn:grid40", *rows}) == []


def test_unlisted_share_at_90pct_needs_no_row():
    """Nine within of ten sized: 90% holds, so only the miss is reported."""
    res = [_sized(n, 0.01) for n in range(1, 10)] + [_sized(10, 0.3)]
    summ = verify.summary(res)
    assert summ["share"] == pytest.approx(0.9)
    assert verify.unlisted(summ, set()) == ["tensyn:grid40:10"]


def test_listed_reads_keys():
    text = "# a comment\n\ntensyn:grid40   the grid\n  # indented comment\ntensyn:grid40:4 row 4\n"
    assert verify.listed(text) == {"tensyn:grid40", "tensyn:grid40:4"}


# ---------------------------------------------------------------- the CSV reader

HEAD = "power_uw,ad,ugb_mhz,noise_nv,cl_pf"


@pytest.mark.parametrize("text, message", [
    ("# grid\npower_uw,ad,ugb_mhz,cl_pf\n158,60,1,0.5\n", r"line 2: column noise_nv is missing"),
    (f"# grid\n{HEAD}\n158,60,1,20,0.5\n158,6O,1,20,0.5\n", r"line 4: ad = '6O' is not a number"),
    (f"{HEAD}\n158,60,1,nan,0.5\n", r"line 2: noise_nv = 'nan' is not a finite number"),
    ("", r"no header and no rows"),
    ("# only a comment\n\n", r"no header and no rows"),
    (f"# grid\n{HEAD}\n", r"a header and no rows"),
    (f"{HEAD}\n158,60,1,20,0.5\n\n158,60,1,20\n", r"line 4: 4 values for 5 columns"),
    (f"{HEAD},foo_v\n158,60,1,20,0.5,1\n", r"line 1: unknown column foo_v"),
    (f"{HEAD},ad\n158,60,1,20,0.5,60\n", r"line 1: a column is named twice"),
    (f"{HEAD}\n158,0,1,20,0.5\n", r"line 2: ad = 0 must be above zero"),
])
def test_read_csv_refusals(tmp_path, text, message):
    path = tmp_path / "grid.csv"
    path.write_text(text)
    with pytest.raises(verify.VerifyError, match=message):
        verify.read_csv(path)


def test_read_csv_byte_order_mark(tmp_path):
    path = tmp_path / "grid.csv"
    path.write_text(f"\ufeff{HEAD}\n158,60,1,20,0.5\n", encoding="utf-8")
    try:
        rows, _ = verify.read_csv(path)
    except verify.VerifyError as err:
        raise AssertionError(f"refused: {err}") from None
    assert len(rows) == 1 and rows[0][1]["power_uw"] == 158.0


def test_read_csv_missing_file(tmp_path):
    with pytest.raises(verify.VerifyError, match="cannot be read"):
        verify.read_csv(tmp_path / "absent.csv")


def test_read_csv_optional_columns_given(tmp_path):
    path = tmp_path / "grid.csv"
    path.write_text(f"{HEAD},vcm_v,noise_freq_mhz\n158,60,1,20,0.5,0.9,1\n")
    rows, defaulted = verify.read_csv(path)
    assert defaulted == []
    assert rows[0][1]["vcm_v"] == 0.9 and rows[0][1]["noise_freq_mhz"] == 1.0


def test_read_committed_grid40():
    rows, defaulted = verify.read_csv(ROOT / "tests/cases/grid40.csv")
    assert [n for n, _ in rows] == list(range(1, 41))
    assert sorted(defaulted) == ["noise_freq_mhz", "vcm_v"]
    assert all(s["vcm_v"] == 0.95 and s["noise_freq_mhz"] == 10.0 for _, s in rows)
    assert {s["power_uw"] for _, s in rows} == {50.0, 89.0, 158.0, 281.0, 500.0}
    assert {k: rows[21][1][k] for k in verify.REQUIRED} == {"power_uw": 158.0, "ad": 60.0, "ugb_mhz": 1.0,
                                                            "noise_nv": 20.0, "cl_pf": 0.5}


def test_committed_grid40_is_the_generators(tmp_path, monkeypatch):
    """tests/cases/grid40.csv is what `python3 tests/cases/grid40.py` writes."""
    specf = importlib.util.spec_from_file_location("grid40_gen", ROOT / "tests/cases/grid40.py")
    gen = importlib.util.module_from_spec(specf)
    specf.loader.exec_module(gen)
    monkeypatch.setattr(gen, "OUT", tmp_path / "grid40.csv")
    gen.main()
    assert len(gen.rows()) == 40
    assert (tmp_path / "grid40.csv").read_text() == (ROOT / "tests/cases/grid40.csv").read_text()


# ---------------------------------------------------------------- a figure the run did not print

def _grid_bench_edited(monkeypatch, tmp_path, echo, replacement):
    """The grid bench with one echo line replaced, in place of the project's; the specification of row 22."""
    text = (ROOT / "benches/stage_grid.sp").read_text()
    assert text.count(echo) == 1
    edited = tmp_path / "stage_grid.sp"
    edited.write_text(text.replace(echo, replacement))
    monkeypatch.setattr(verify, "BENCH", edited)
    return spec.check({"power_uw": 158, "ad": 60, "ugb_mhz": 1, "noise_nv": 20, "cl_pf": 0.5})


def test_simulate_unprinted_figure_raises(monkeypatch, tmp_path):
    """The noise figure's echo removed: simulate raises, never reads it as zero (runs ngspice once)."""
    s = _grid_bench_edited(monkeypatch, tmp_path, 'echo "noise_nv_K = $&noise_nv_K"\n', "")
    assert 'echo "noise_nv_1 = ' not in verify.deck([DESIGN], s)
    with pytest.raises((verify.VerifyError, ngspice.NgspiceError), match="noise_nv_1 was not printed"):
        verify.simulate([DESIGN], s, RUNS / "unprinted")


def test_simulate_figure_printed_twice_raises(monkeypatch, tmp_path):
    """Ad's echo doubled: simulate raises rather than read the first or the last (runs ngspice once)."""
    echo = 'echo "ad_K = $&ad_1hz_K"\n'
    s = _grid_bench_edited(monkeypatch, tmp_path, echo, echo + 'echo "ad_K = 1e3"\n')
    with pytest.raises(ngspice.NgspiceError, match="figure ad_1 was printed 2 times"):
        verify.simulate([DESIGN], s, RUNS / "twice")


def test_deck_numbers_each_design():
    """Two designs: the block repeats with _1 and _2, the second after alterparam and reset."""
    s = spec.check({"power_uw": 158, "ad": 60, "ugb_mhz": 1, "noise_nv": 20, "cl_pf": 0.5})
    other = dict(DESIGN, nf_i=48)
    text = verify.deck([DESIGN, other], s)
    for f in verify.FIGURES:
        assert text.count(f'echo "{f}_1 = ') == 1 and text.count(f'echo "{f}_2 = ') == 1
    assert "_K" not in text.split(".control", 1)[1]
    assert text.index("alterparam nf_i=48") < text.index("reset") < text.index('echo "ad_2 = ')


def test_simulate_second_design_takes_its_own_sizes():
    """Designs after the first are set by alterparam and reset: the second of [A, B] reads as B alone (runs
    ngspice twice)."""
    s = spec.check({"power_uw": 158, "ad": 60, "ugb_mhz": 1, "noise_nv": 20, "cl_pf": 0.5})
    other = {"l_i": 0.5, "nf_i": 48, "l_l": 1.0, "nf_l": 8, "nf_t": 10, "ibias": 8e-6}
    both = verify.simulate([DESIGN, other], s, RUNS / "two_designs")
    alone = verify.simulate([other], s, RUNS / "second_alone")[1]
    for f in verify.FIGURES:
        assert both[2][f] == pytest.approx(alone[f], rel=1e-4), f
        assert both[1][f] != pytest.approx(alone[f], rel=0.05), f


# ---------------------------------------------------------------- the netlist against the xschem netlist

def _instance(text, ref):
    """The text of one instance after its nf=...: its first line's rest and its continuation lines, joined with
    single spaces (xschem breaks the line where its length says, which moves with the sizes)."""
    lines = text.splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.split()[:1] == [ref])
    body = [lines[k]]
    for ln in lines[k + 1:]:
        if not ln.startswith("+"):
            break
        body.append(ln[1:])
    joined = " ".join(" ".join(body).split()) + " "
    m = re.search(r"\bnf=\S+ ", joined)
    assert m, f"{ref}: no nf= in {joined!r}"
    return joined[m.end():]


def test_netlist_junction_expressions_are_xschems():
    """AD, AS, PD, PS (and NRD, NRS ...) after nf= are the text of XM1 in the xschem netlist of ota5t, for
    each of the stage's six devices."""
    xschem = _instance((ROOT / "designs/ota5t/ota5t.spice").read_text(), "XM1")
    assert "ad='int((nf+1)/2) * W/nf * 0.29'" in xschem
    ours = verify.netlist(DESIGN)
    for ref in ("XM1", "XM2", "XM3", "XM4", "XM5", "XM6"):
        assert _instance(ours, ref) == xschem, ref


def test_netlist_sizes_are_parameters():
    text = verify.netlist(DESIGN)
    assert ".subckt stage vinp vinn vout vdd vss ibias l_i=0.25 nf_i=24 l_l=2 nf_l=24 nf_t=20" in text
    assert "XM1 nd vinp tail vss sky130_fd_pr__nfet_01v8 L={l_i} W={2*nf_i} nf={nf_i} " in text
    assert "XM2 vout vinn tail vss sky130_fd_pr__nfet_01v8 L={l_i} W={2*nf_i} nf={nf_i} " in text
    assert "XM4 vout nd vdd vdd sky130_fd_pr__pfet_01v8 L={l_l} W={2*nf_l} nf={nf_l} " in text
    assert "XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 L={2} W={2*nf_t} nf={nf_t} " in text


@pytest.mark.parametrize("extra, words", [({}, "least power not searched"),
                                          ({"least_power_uw": None}, "not met up to 1580 uW"),
                                          ({"least_power_uw": 336.6}, "met from 336.6 uW")])
def test_least_power_words_in_line_and_table(extra, words):
    """A refusal's least power as searched, not found, or found; the table says the same as the line."""
    r = dict(_refused(5, False), **extra)
    assert words in verify.line(r)
    assert words in "".join(verify.markdown([r], verify.summary([r]), "tensyn verify x.csv"))


@pytest.mark.parametrize("binding, moves", [("power", True), ("noise", True), ("gain", True),
                                            ("tail nominal", False), ("limits", False), ("tail", False)])
def test_power_moves(binding, moves):
    assert stage.power_moves(binding) is moves
