"""tensyn/bound.py on the tt 27 C tables: the loaded Ad*UGB bound of "A CAD Tool for the Optimal Synthesis of
Input Stage Differential Amplifier", chapter 6, section 6.5 (eqs. 6.12 and 6.35 to 6.38).

Specification: power_uw 100, ad 30, ugb_mhz 30, noise_nv 20, cl_pf 0.5 (tail at the power limit,
100 uW / 1.8 V = 55.56 uA). The table set is read from build/tables beside this file: a missing set raises
tables.Uncharacterised and the test fails; nothing here skips. Each bound run sweeps the whole L grid
(about 2 s), so the cases share runs: one at CL = 0.5 pF for the module, one at 1 pF, one at 0.5 pF again;
one `tensyn size` run for the specification past the bound.
"""
import contextlib
import io
import math
import re
from pathlib import Path

import pytest

from tensyn import bound, size, spec, stage, tables

TABLES = Path(__file__).resolve().parent.parent / "build" / "tables"
SPEC = {"power_uw": 100, "ad": 30, "ugb_mhz": 30, "noise_nv": 20, "cl_pf": 0.5}


def hand(value, rel):
    return pytest.approx(value, rel=rel, abs=0)


def run(cl_pf=0.5, **over):
    s = spec.check({**SPEC, "cl_pf": cl_pf, **over})
    b, requested, i_tail = bound.report(s, TABLES)
    assert b is not None, "no point of the constant-power line in the tables"
    return s, b, requested, i_tail


@pytest.fixture(scope="module")
def first():
    return run()


def printed(lines):
    """The 'name = number' lines of bound.lines as a dict, and the line of the best point."""
    vals = {}
    for line in lines:
        m = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    return vals, lines[-1]


def test_bound_is_ad_times_ugb_at_its_point(first):
    s, b, _, i_tail = first
    # the tail at the power limit: 100e-6 W / 1.8 V = 5.555556e-5 A
    assert i_tail == hand(5.555556e-5, 1e-6)
    env = stage.Env(tables.load("tt", 27, TABLES), s)
    env.irn_target = None
    r, m = stage.solve(env, b["l_i"], [b["nf_i"]], b["l_l"], b["nf_l"], i_tail, stage.planned_tail(env, i_tail),
                       noise=False)
    assert not m.bad[0]
    # eq. 6.12 with kn = gm^2 L / (W Io) and dxd = 2 L gd / Io is gm^2 / (2 pi C (gdi + gdl)) = Ad (eq. 6.3)
    # times UGB (eq. 6.1) at that point
    assert b["ad_ugb_hz"] == hand(r["ad_eq_6_3"][0] * r["ugb_61_hz"][0], 1e-9)
    gm, c, gd = r["gm_i"][0], r["c_out"][0], r["gds_i"][0] + r["gds_l"][0]
    assert b["ad_ugb_hz"] == hand(gm ** 2 / (2 * math.pi * c * gd), 1e-9)
    # the network's UGB (mirror doublet) at that point is under eq. 6.1's, so Ad times it is under the bound
    assert b["ad_net"] * b["ugb_net_hz"] < b["ad_ugb_hz"]


def test_f_load_is_eq_6_38_from_the_printed_caps(first):
    _, b, requested, i_tail = first
    _, last = printed(bound.lines(b, requested, i_tail))
    m = re.search(r"Cdi \+ Cdl = ([0-9.eE+-]+) fF, f_load = ([0-9.eE+-]+) \(eq\. 6\.38\)", last)
    assert m, last
    c_d, f_load = float(m.group(1)) * 1e-15, float(m.group(2))
    # eq. 6.38: 1 / (1 + CL / (Cdi + Cdl)), CL = 0.5 pF; both figures printed at 4 digits (each within 5e-4
    # relative, f_load's share of Cd's rounding at most that), so 1.2e-3
    assert f_load == hand(1 / (1 + 0.5e-12 / c_d), 1.2e-3)
    assert b["f_load"] == hand(1 / (1 + 0.5e-12 / (b["c_di"] + b["c_dl"])), 1e-12)


def test_larger_cl_lowers_the_bound_and_back(first):
    b0 = first[1]["ad_ugb_hz"]
    b1 = run(cl_pf=1.0)[1]["ad_ugb_hz"]
    assert b1 < b0
    b2 = run(cl_pf=0.5)[1]["ad_ugb_hz"]
    assert b2 == hand(b0, 1e-12)


def test_lines_print_bound_request_ratio(first):
    _, b, requested, i_tail = first
    lines = bound.lines(b, requested, i_tail)
    vals, _ = printed(lines)
    for name in ("bound_ad_ugb_mhz", "requested_ad_ugb_mhz", "ratio"):
        assert sum(line.startswith(f"{name} = ") for line in lines) == 1, name
    # requested: ad 30 * ugb 30 MHz = 900 MHz
    assert vals["requested_ad_ugb_mhz"] == hand(900.0, 1e-9)
    assert vals["bound_ad_ugb_mhz"] == hand(b["ad_ugb_hz"] / 1e6, 1e-5)
    # ratio = requested / bound, each printed at 6 digits
    assert vals["ratio"] == hand(vals["requested_ad_ugb_mhz"] / vals["bound_ad_ugb_mhz"], 2e-5)


# ---------------------------------------------------------------- a specification past the bound

PAST = {**SPEC, "ad": 60, "ugb_mhz": 600}      # 60 * 600 MHz = 36000 MHz


@pytest.fixture(scope="module")
def refused(tmp_path_factory):
    """`tensyn size` on the specification past the bound: (exit code, stderr, out path)."""
    folder = tmp_path_factory.mktemp("past_bound")
    spec_path = folder / "spec.toml"
    spec_path.write_text("".join(f"{k} = {v}\n" for k, v in PAST.items()))
    out = folder / "out" / "design.toml"
    err = io.StringIO()
    with contextlib.redirect_stderr(err):
        rc = size.main_size([str(spec_path), "--out", str(out), "--root", str(TABLES)])
    return rc, err.getvalue(), out


def test_past_bound_is_past_it_and_refused(first, refused):
    _, b, _, i_tail = first
    # the bound depends on the power and CL alone, so the module's run holds for this specification too
    vals, _ = printed(bound.lines(b, 60 * 600e6, i_tail))
    assert vals["requested_ad_ugb_mhz"] == hand(36000.0, 1e-9)
    assert vals["requested_ad_ugb_mhz"] > vals["bound_ad_ugb_mhz"]
    rc, err, out = refused
    assert rc == 1
    lines = err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("tensyn size: refused:"), err
    assert not out.exists()


def test_past_bound_refusal_names_the_bound(first, refused):
    # the sizing refuses on gain or UGB at every (Li, Ll) and then names the bound, with its figure
    rc, err, _ = refused
    assert rc == 1
    assert err.startswith("tensyn size: refused: bound:"), err
    m = re.search(r"beyond the loaded bound ([0-9.eE+-]+) MHz", err)
    assert m, err
    # printed at 4 digits: within 5e-4 of the module's bound
    assert float(m.group(1)) == hand(first[1]["ad_ugb_hz"] / 1e6, 5e-4)
