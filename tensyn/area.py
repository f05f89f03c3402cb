"""Least area: the pair and the load over (L, gm/ID) jointly, the tail alone, power by power (use case 2).

"A CAD Tool for the Optimal Synthesis of Input Stage Differential Amplifier", section 6.3.2: at one power the
designs that meet Ad, UGB and noise form a set in (Li, gm/ID of the pair, Ll, gm/ID of the load); the one of
least gate area is kept, and repeating over powers gives the area-against-power curve (Fig. 6.8). Here:

- the tail current at a power P is (P - P_bias) / VDD, P_bias being the reference's supply current and the two
  spare sinks predicted by `tensyn/bias.py` at the nominal set (the reference of the design record given);
- for each (Li, Ll) of the L grid and each of GMID_LOAD (30 values) the load's even finger count, and for
  each of GMID_PAIR (30 values) the pair's finger count (a multiple of 4); the stage's network
  (`stage.solve`, vectorised over the pair's widths) gives Ad, UGB and noise at the nominal set, with the
  tail as the sizing plans it (fingers at the spare nominal, the reference's diode); a design is kept where
  it meets the specification's targets (its limits less the margins of spec.toml, as the sizing holds them)
  with every device in saturation;
- the objective is gate area, sum of nf x W_finger x L over the stage and the reference, plus resistor area
  (segments x w x l of R1 and R2); the tail's fingers are fixed by its current, the reference's by the record;
- the predicted layout area of the design kept is `floorplan.area_um2` of its record (the generator's pitch
  arithmetic, without drawing).

Memory: one (Li, Ll, load width) is solved at a time over at most 30 pair widths, so the arrays are a few kB;
`peak_rss_mb` is printed (design review DR9: under 1 GB for one power).

    tensyn area designs/ota5t/spec.toml --design designs/ota5t/design.toml [--powers 12] [--csv F] [--png F]
"""
import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

from tensyn import bias, design, spec as specmod, stage, tables
from tensyn.design import L_GRID_UM

GMID_PAIR = np.linspace(6.0, 24.0, 30)       # /V: the noise sub-grid reaches about 24 at the top
GMID_LOAD = np.linspace(4.0, 18.0, 30)
POWERS_MIN = 12
LEAST_STEPS = 12                             # bisection steps on power for the least feasible one


class AreaError(RuntimeError):
    """A search that cannot run (no design meets the specification at its maximum power, a bad input)."""


def gate_area_um2(devices, fw_um):
    return sum(int(d["nf"]) * fw_um * float(d["l_um"]) for d in devices if "nf" in d)


def res_area_um2(devices):
    return sum(int(d["segments"]) * float(d["w_um"]) * float(d["l_um"]) for d in devices if "segments" in d)


def stage_area_um2(nf_i, l_i, nf_l, l_l, fw_um):
    """Gate area of the pair and the load: two devices each of nf fingers of fw_um at their L."""
    return 2 * nf_i * fw_um * l_i + 2 * nf_l * fw_um * l_l


def reference_of(rec):
    """The reference's devices of a design record (every device but the stage's), with its tail diode count."""
    stage_roles = ("pair_a", "pair_b", "load_diode", "load_out")
    devs = [d for d in rec["device"] if d.get("role") not in stage_roles]
    roles = {d["role"] for d in devs}
    if "bias_diode" not in roles or "tail" not in roles:
        raise AreaError("the design record holds no reference (roles bias_diode and tail)")
    nf6 = int(next(d["nf"] for d in devs if d["role"] == "bias_diode"))
    return {"devices": devs, "nf6": nf6}


def bias_power_w(env, ref):
    q = bias.predict(ref["devices"], env.ts, env.temp_c)
    return env.vdd * (stage.reference_supply(q) + 2 * q["i_spare"])


def pair_fingers(env, l_i, i_half, gmid):
    """Pair finger counts (multiples of 4, at least 4) that put each finger at gm/ID in gmid near the fixture's
    point (VDS = VDD/2 - 0.3 V, VSB = 0.35 V); unique, ascending."""
    n = env.n
    out = set()
    for g in gmid:
        try:
            vgs = n.vgs_for_gm_id(l_i, float(g), 0.6, 0.35)
        except tables.Uncharacterised:
            continue
        per = float(n.at(l_i, vgs, 0.6, 0.35)["id_a"])
        out.add(max(4, 4 * int(round(i_half / per / 4))))
    return np.array(sorted(out), float)


def load_fingers(env, l_l, i_half, gmid):
    out = set()
    for g in gmid:
        try:
            out.add(stage.load_fingers(env, l_l, i_half, float(g)))
        except tables.Uncharacterised:
            continue
    return sorted(out)


def least_at(env, tg, ref, i_tail, fw_um, lengths=L_GRID_UM):
    """The design of least gate-plus-resistor area at one tail current, or None: a dict with l_i, nf_i, l_l,
    nf_l, nf_t, the figures and the areas; `met` counts the designs met on the way and `solved` the widths
    solved (the search stops where no later combination can be smaller, so neither counts the whole set)."""
    tail = stage.planned_tail(env, i_tail)
    nf_t = int(tail["nf_t"])
    ref_devs = [d for d in ref["devices"] if d["role"] != "tail"]
    fixed_um2 = gate_area_um2(ref_devs, fw_um) + nf_t * fw_um * stage.TAIL_L_UM + res_area_um2(ref_devs)
    # every (Li, Ll, load fingers) with its pair widths, in the order of the least area it could give: once
    # that bound reaches the best design found, no later combination can be smaller
    combos = []
    for l_i in lengths:
        nf_i = pair_fingers(env, l_i, i_tail / 2, GMID_PAIR)
        if nf_i.size == 0:
            continue
        for l_l in lengths:
            for nf_l in load_fingers(env, l_l, i_tail / 2, GMID_LOAD):
                bound = stage_area_um2(nf_i[0], l_i, nf_l, l_l, fw_um) + fixed_um2
                combos.append((bound, float(l_i), float(l_l), int(nf_l), nf_i))
    combos.sort(key=lambda c: (c[0], c[1], c[2], c[3]))
    best, met, solved = None, 0, 0
    env.irn_target = None
    for bound, l_i, l_l, nf_l, nf_i in combos:
        if best is not None and bound >= best["gate_res_um2"]:
            break
        area = stage_area_um2(nf_i, l_i, nf_l, l_l, fw_um) + fixed_um2
        keep = area < (best["gate_res_um2"] if best is not None else np.inf)
        r, m = stage.solve(env, l_i, nf_i[keep], l_l, nf_l, i_tail, tail, noise=False)
        solved += int(keep.sum())
        ok = (~m.bad & (r["ad"] >= tg["ad"]) & (r["ugb_hz"] >= tg["ugb_hz"]) & (r["sat_m1"] >= 0)
              & (r["sat_m2"] >= 0) & (r["sat_m4"] >= 0) & (r["sat_m5"] >= 0))
        if not ok.any():
            continue
        cand = nf_i[keep][ok]
        rn, mn = stage.solve(env, l_i, cand, l_l, nf_l, i_tail, tail, noise=True)
        fine = ~mn.bad & (rn["irn_v"] <= tg["irn_v"])
        if not fine.any():
            continue
        met += int(fine.sum())
        a = np.where(fine, stage_area_um2(cand, l_i, nf_l, l_l, fw_um) + fixed_um2, np.inf)
        k = int(np.argmin(a))
        best = {"l_i": l_i, "nf_i": int(cand[k]), "l_l": l_l, "nf_l": nf_l, "nf_t": nf_t, "i_tail": i_tail,
                "gate_res_um2": float(a[k]), "ad": float(rn["ad"][k]), "ugb_mhz": float(rn["ugb_hz"][k]) / 1e6,
                "noise_nv": float(rn["irn_v"][k]) * 1e9}
    if best is not None:
        best["met"] = met
        best["solved"] = solved
    return best


def record_of(d, ref):
    return stage.record({"l_i": d["l_i"], "nf_i": d["nf_i"], "l_l": d["l_l"], "nf_l": d["nf_l"], "nf_t": d["nf_t"],
                         "bias": {"devices": ref["devices"], "n_tail": d["nf_t"], "nf6": ref["nf6"]}})


def curve(s, rec, root=tables.ROOT, powers=POWERS_MIN, lengths=L_GRID_UM, log=None):
    """The least-area design at `powers` powers from the least feasible to the specification's maximum."""
    from tensyn.layout import floorplan
    say = log or (lambda m: None)
    ts = tables.load(s["corner"], s["temp_c"], root)
    env = stage.Env(ts, s)
    ref = reference_of(rec)
    env.reference = ref
    tg = specmod.targets(s)
    fw = float(rec["cell"]["finger_w_um"])
    p_bias = bias_power_w(env, ref)
    p_max = s["power_uw"] * 1e-6

    def at(p):
        return least_at(env, tg, ref, (p - p_bias) / env.vdd, fw, lengths)
    if p_max <= p_bias or at(p_max) is None:
        raise AreaError(f"no design meets the targets at the specification's {s['power_uw']:g} uW "
                        f"(the reference and spares take {p_bias * 1e6:.4g} uW)")
    lo, hi = p_bias * 1.0001, p_max
    for _ in range(LEAST_STEPS):
        mid = 0.5 * (lo + hi)
        if at(mid) is None:
            lo = mid
        else:
            hi = mid
    p_least = hi
    out = []
    for p in np.linspace(p_least, p_max, max(powers, 2)):
        d = at(float(p))
        if d is None:
            raise AreaError(f"no design at {p * 1e6:.4g} uW, between the least feasible and the maximum power")
        d["power_uw"] = float(p) * 1e6
        d["layout_um2"] = floorplan.area_um2(record_of(d, ref))
        say(f"power_uw = {d['power_uw']:.2f} gate_res_um2 = {d['gate_res_um2']:.1f} layout_um2 = "
            f"{d['layout_um2']:.1f} li_um = {d['l_i']:g} nf_i = {d['nf_i']} ll_um = {d['l_l']:g} nf_l = {d['nf_l']}")
        out.append(d)
    return out, p_bias


COLUMNS = ("power_uw", "i_tail_ua", "gate_res_um2", "layout_um2", "l_i_um", "nf_i", "l_l_um", "nf_l", "nf_t",
           "ad", "ugb_mhz", "noise_nv")


def csv_text(rows, first_line):
    lines = [first_line, ",".join(COLUMNS)]
    for d in rows:
        vals = [d["power_uw"], d["i_tail"] * 1e6, d["gate_res_um2"], d["layout_um2"], d["l_i"], d["nf_i"], d["l_l"],
                d["nf_l"], d["nf_t"], d["ad"], d["ugb_mhz"], d["noise_nv"]]
        lines.append(",".join(f"{v:.6g}" if isinstance(v, float) else str(v) for v in vals))
    return "\n".join(lines) + "\n"


def plot(rows, png, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    p = [d["power_uw"] for d in rows]
    fig, ax = plt.subplots(figsize=(7, 4.5), dpi=90)
    ax.plot(p, [d["gate_res_um2"] for d in rows], "o-", label="gate + resistor area (the objective)")
    ax.plot(p, [d["layout_um2"] for d in rows], "s--", label="predicted layout area (floorplan arithmetic)")
    ax.set(xlabel="power of stage and reference (uW)", ylabel="area (um^2)",
           title="Least area against power, ota5t's specification (Fig. 6.8 on SKY130)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, metadata={"Comment": note})
    plt.close(fig)


AT_TT = "the least-area search sizes at tt, 27 C; the instance's rows stand at that point only"
# the instance's rows: (name, figure, bound, spec key, unit, about, reason for tt only or None)
INSTANCE_SPEC = (
    ("power", "power.total_uw", "max", "power", "uW",
     "power of stage plus reference, the instance's point of the area-against-power curve", AT_TT),
    ("ad", "ac.ad", "min", "ad", "V/V", "differential DC gain, open loop, output loaded with cload", AT_TT),
    ("ugb", "ac.ugb_mhz", "min", "ugb", "MHz", "unity-gain frequency of the open-loop differential gain with cload",
     AT_TT),
    ("noise", "noise.vin_10mhz_nv", "max", "noise", "nV/rtHz", "input-referred noise density at 10 MHz", AT_TT),
    ("area", "ota5t.area_um2", "max", "area", "um^2", "drawn area of the block, stage plus reference", None),
)


def limits_text(first, name, values, cl_pf):
    """The instance's limits file: tt, ss and ff declared (an analog configuration needs tt and two extremes),
    every row of INSTANCE_SPEC with values[key] as its bound, at tt only where a reason is given."""
    out = [f"# {first}",
           f"# The limits of the laid-out instance {name} (use case 2, architecture section 6): ota5t's specification at",
           f"# {values['power']:g} uW. An analog configuration declares tt and two extreme corners; every row here is "
           f"judged at tt only.",
           'kind = "analog"', 'kit = "sky130"']
    for c in ("tt", "ss", "ff"):
        out += ["", "[[corner]]", f'name = "{c}"', f'process = "{c}"', "vdd = 1.8", "temp = 27",
                f"params = {{cload = {cl_pf:g}e-12}}"]
    for row, figure, bound, key, unit, about, reason in INSTANCE_SPEC:
        out += ["", "[[spec]]", f'name = "{row}"', f'figure = "{figure}"', f"{bound} = {values[key]:g}",
                f'unit = "{unit}"', f'about = "{about}"']
        if reason:
            out += ['corners = ["tt"]', f'reason = "{reason}"']
    return "\n".join(out) + "\n"


INSTANCE_CONFIG = """# {first}
# Sign-off of the laid-out instance {name}: its own limits (beside the locked table, which stays ota5t's), its
# cells, the ac, noise and power benches, and its committed views held equal to a fresh build.
include = "signoff/{name}.limits.toml"

[library]
cells = ["ota5t"]
layout = "build/gds/{name}/{{cell}}.gds"
schematic = "designs/{name}/{{cell}}.spice"

[[cell]]
name = "ota5t"
ports = "vinp vinn vout vdd_stage vdd_bias vss ispare_a ispare_b"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "power"
deck = "benches/power.sp"

[[rebuilt]]
committed = "designs/{name}/ota5t.spice"
built = "build/views/{name}/ota5t.spice"
"""



def instances(rows, s, ref, spec_text, cmd, designs="designs", signoff_dir="signoff"):
    """The least-power, middle and 100 uW (last) designs of the curve as laid-out instances: for each,
    designs/ota5t_area_<P>uw/ (design.toml, spec.toml) and signoff/ota5t_area_<P>uw.toml with its limits."""
    picks = [rows[0], rows[len(rows) // 2], rows[-1]]
    names = []
    for d in picks:
        p = math.ceil(d["power_uw"] - 1e-9)
        name = f"ota5t_area_{p}uw"
        folder = Path(designs) / name
        folder.mkdir(parents=True, exist_ok=True)
        first = f"generated by {cmd} (the curve's point at {d['power_uw']:.2f} uW)"
        rec = record_of(d, ref)
        (folder / "design.toml").write_text(stage.toml_text(rec, f"# {first}: the design record of the instance"))
        lines = [f"# {first}: ota5t's specification at its power"]
        for line in spec_text.splitlines():
            if line.startswith("power_uw"):
                line = f"power_uw = {p:g}"
            if not line.startswith("# Specification of ota5t"):
                lines.append(line)
        (folder / "spec.toml").write_text("\n".join(lines) + "\n")
        area_max = min(s["area_um2"], 3000.0)
        values = {"power": p, "ad": s["ad"], "ugb": s["ugb_mhz"], "noise": s["noise_nv"], "area": area_max}
        Path(signoff_dir, f"{name}.limits.toml").write_text(limits_text(first, name, values, s["cl_pf"]))
        Path(signoff_dir, f"{name}.toml").write_text(INSTANCE_CONFIG.format(first=first, name=name))
        names.append(name)
    return names


def main(argv=None):
    ap = argparse.ArgumentParser(prog="tensyn area", description=__doc__.splitlines()[0])
    ap.add_argument("spec")
    ap.add_argument("--design", default="designs/ota5t/design.toml", help="the record whose reference is used")
    ap.add_argument("--powers", type=int, default=POWERS_MIN)
    ap.add_argument("--root", default=str(tables.ROOT))
    ap.add_argument("--csv")
    ap.add_argument("--png")
    ap.add_argument("--instances", action="store_true",
                    help="write the least-power, middle and last designs of the curve as laid-out instances")
    a = ap.parse_args(argv)
    if a.powers < POWERS_MIN:
        print(f"tensyn area: --powers {a.powers}: at least {POWERS_MIN}", file=sys.stderr)
        return 2
    try:
        s = specmod.load(a.spec)
        rec = design.load(a.design)
        rows, p_bias = curve(s, rec, Path(a.root), a.powers, log=print)
    except (specmod.SpecError, design.DesignError, AreaError, tables.Uncharacterised, bias.BiasError) as err:
        print(f"tensyn area: {err}", file=sys.stderr)
        return 1
    cmd = f"tensyn area {a.spec} --design {a.design} --powers {a.powers}"
    if a.csv:
        Path(a.csv).parent.mkdir(parents=True, exist_ok=True)
        Path(a.csv).write_text(csv_text(rows, f"# generated by {cmd} --csv {a.csv}"))
    if a.png:
        plot(rows, a.png, f"generated by {cmd} --png {a.png}")
    if a.instances:
        ref = reference_of(rec)
        names = instances(rows, s, ref, Path(a.spec).read_text(), cmd + " --instances")
        print("instances = " + " ".join(names))
    print(f"bias_power_uw = {p_bias * 1e6:.2f}")
    print(f"least_power_uw = {rows[0]['power_uw']:.2f}")
    print(f"peak_rss_mb = {resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
