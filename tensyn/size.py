"""`tensyn size SPEC.toml` and `tensyn bound SPEC.toml`: the command line of the sizing.

    tensyn size designs/ota5t/spec.toml --least-power --corners all --out build/size/design.toml [--plot PNG]
    tensyn bound designs/ota5t/spec.toml

size writes the design record (its first line names the command that wrote it) with the predicted figures, the
robust table, the margins, the trace through the procedure and the table sets it read; it writes to a temporary
name and renames it when whole, so a refusal or an error leaves nothing. It prints the margins aimed at and
held. Every refusal is one line naming its binding constraint with its numbers, the best figure of everything
tried and the least power that meets the specification; exit 1 for a refusal, 2 for a specification, a margin
or tables that cannot be read.
"""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from tensyn import bound, design, spec as specmod, stage, tables


def _f(x, unit_scale=1.0):
    return float(f"{x * unit_scale:.6g}")


def sections(res, s, root=tables.ROOT):
    d, nom = res["design"], res["nominal"]
    pred = {"where": "tt 27 C table set at the benches' fixture (vout = vcm)" if (s["corner"], s["temp_c"]) == ("tt", 27)
            else f"{s['corner']} {s['temp_c']} C table set",
            "ad": _f(nom["ad"]), "ad_eq_6_3": _f(nom["ad_eq_6_3"]), "ugb_mhz": _f(nom["ugb_hz"], 1e-6),
            "ugb_eq_6_1_mhz": _f(nom["ugb_61_hz"], 1e-6),
            "noise_nv": _f(nom["irn_v"], 1e9), "power_uw": _f(nom["power_w"], 1e6),
            "tail_ua": _f(nom["i_tail"], 1e6), "gm_i_us": _f(nom["gm_i"], 1e6), "gm_l_us": _f(nom["gm_l"], 1e6),
            "gm_id_pair": _f(nom["gm_id_i"]), "gm_id_load": _f(nom["gm_id_l"]), "vs_v": _f(nom["vs"]),
            "c_out_ff": _f(nom["c_out"], 1e15), "c_nd_ff": _f(nom["c_nd"], 1e15)}
    if d.get("bias"):
        pred["ref_ua"] = _f(nom["i_ref"], 1e6)
        pred["spare_ua"] = _f(nom["i_spare"], 1e6)
    else:
        pred["ibias_ua"] = _f(d["ibias"], 1e6)
    if d.get("area_um2") is not None:
        pred["area_um2"] = _f(d["area_um2"])
    if d.get("offset_v") is not None:
        pred["offset_mv"] = _f(d["offset_v"], 1e3)
    for net, c in (d.get("wire") or {}).items():
        pred[f"wire_{net}_ff"] = _f(c, 1e15)
    out = [("predicted", pred)]
    if "at" in res:
        rows = res["rows"]
        rob = {}
        for key, fig, scale, pick in (("ad", "ad", 1, min), ("ugb", "ugb_hz", 1e-6, min),
                                      ("noise", "irn_v", 1e9, max), ("power", "power_w", 1e6, max)):
            v, pt = pick((res["at"][pt][fig], pt) for pt in rows[key][1])
            rob[f"{key}_worst"] = _f(v, scale)
            rob[f"{key}_worst_at"] = stage.where(pt)
            rob[f"{key}_points"] = len(rows[key][1])
        if "tail_error_pct" in res:
            (lo, lo_pt), (hi, hi_pt) = res["tail_error_pct"]
            rob["tail_error_pct_low"], rob["tail_error_pct_low_at"] = _f(lo), stage.where(lo_pt)
            rob["tail_error_pct_high"], rob["tail_error_pct_high_at"] = _f(hi), stage.where(hi_pt)
        v, pt = res["halved_ugb"]
        rob["halved_tail_ugb_worst_mhz"], rob["halved_tail_ugb_worst_at"] = _f(v, 1e-6), stage.where(pt)
        rob["reruns"] = len(res["reruns"]) - 1
        if res.get("unpredicted"):
            rob["not_predicted"] = [stage.where(pt) for pt in sorted(res["unpredicted"])]
            rob["not_predicted_why"] = [res["unpredicted"][pt] for pt in sorted(res["unpredicted"])]
        out.append(("robust", rob))
        pts = sorted({pt for key in ("ad", "ugb", "noise") for pt in rows[key][1]})
        per, cross = {}, {}
        for pt in pts:
            a = res["at"][pt]
            vals = [_f(a["ad"]), _f(a["ugb_hz"], 1e-6), _f(a["i_tail"], 1e6)]
            if np.isfinite(a["irn_v"]):
                vals.append(_f(a["irn_v"], 1e9))
            (cross if len(pt) > 2 else per)[stage.point_key(pt)] = vals
        out.append(("points", {"columns": design.POINT_COLUMNS, **per}))
        if cross:
            out.append(("crossings", {"columns": design.POINT_COLUMNS, **cross}))
    held = {"aimed_" + k: _f(v) for k, v in res["margins_aimed"].items()}
    held.update({"sized_" + k: _f(v) for k, v in res["margins"].items()})
    held.update({"held_" + k: _f(v) for k, v in res["held"].items()})
    held["are"] = ("fractions: aimed at, held in the sizing (the largest share of the aimed that the tables reach), "
                   "and the predicted figure's distance from the specification's" + (" at the worst judged point"
                                                                                      if "at" in res else ""))
    out.append(("margins", held))
    tr = d["trace"]
    line = tr["line"]
    trace = {"lengths_tried": d["tried"], "load_gm_id": _f(d["load_gm_id"]), "refused_before": ", ".join(f"{k} {v}" for k, v in
                                                                    sorted(d["refusals_before"].items())) or "none",
             "l_i_um": tr["l_i"], "l_l_um": tr["l_l"], "nf_l": tr["nf_l"], "nf_t": tr["nf_t"],
             "tail_ua": _f(d["i_tail"], 1e6)}
    for name in ("A", "U", "N"):
        k = tr[name]
        trace[f"point_{name}"] = [int(line["nf_i"][k]) * 2, _f(line["ad"][k]), _f(line["ugb_hz"][k], 1e-6),
                                  _f(line["irn_v"][k], 1e9)]
    trace["points_are"] = "Wi_um, ad, ugb_mhz, noise_nv: A gain met, U then UGB, N then noise (the design)"
    targets = res["targets"]
    trace["targets"] = [_f(targets["ad"]), _f(targets["ugb_hz"], 1e-6), _f(targets["irn_v"], 1e9)]
    trace["targets_are"] = "ad, ugb_mhz, noise_nv held at the nominal set (raised by the robust reruns)"
    out.append(("trace", trace))
    man = {}
    for corner, temp in res["sets"]:
        m = tables.read_manifest(tables.set_dir(corner, temp, root))
        man[tables.set_name(corner, temp)] = m["facts"].get("model_sha256", "")[:16]
    facts = tables.read_manifest(tables.set_dir(s["corner"], s["temp_c"], root))["facts"]
    man["ngspice"] = facts.get("ngspice", "")
    man["model_sha256_are"] = "the first 16 hex digits of each set's model library hash"
    out.append(("tables", man))
    return out


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        tmp.write_text(text)
        os.replace(tmp, path)
    finally:
        if tmp.exists():
            tmp.unlink()


def command_line(spec_path, least_power, corners, margin=stage.DEFAULT_MARGIN, crossings=None):
    cmd = f"tensyn size {spec_path}"
    if least_power:
        cmd += " --least-power"
    if corners:
        cmd += " --corners all"
    if crossings:
        cmd += f" --crossings {crossings}"
    if margin != stage.DEFAULT_MARGIN:
        cmd += f" --margin {margin:g}"
    return cmd


def plot_plane(res, s, png, root=tables.ROOT):
    """Fig. 6.1's plane: sqrt(Iref) against sqrt(Wi) at the design's lengths, with the curves where the tables
    put Ad, UGB and noise at their targets, a few constant-Ad curves, the constant-power line at the sized tail
    and the one at the power limit, and the points A, U, N of the procedure."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    d = res["design"]
    env = stage.Env(tables.load(s["corner"], s["temp_c"], root), s)
    env.irn_target = None
    env.reference = res["reference"]
    i_star, i_max = d["i_tail"], stage.tail_current_max(s, env)
    currents = np.geomspace(i_star / 4, 1.3 * max(i_max, 2 * i_star), 28)
    nf = np.arange(stage.PAIR_STEP, stage.NF_PAIR_MAX + 1, stage.PAIR_STEP)
    maps = {key: np.full((currents.size, nf.size), np.nan) for key in ("ad", "ugb_hz", "irn_v")}
    for k, i in enumerate(currents):
        try:
            r, m = stage.solve(env, d["l_i"], nf, d["l_l"], d["nf_l"], i, stage.planned_tail(env, i))
        except tables.Uncharacterised:
            continue
        for key in maps:
            maps[key][k] = np.where(m.bad, np.nan, r[key])
    x, y = np.sqrt(nf * stage.FINGER_W_UM), np.sqrt(currents * 1e6)
    fig, axis = plt.subplots(figsize=(7, 5), dpi=80)
    tg = res["targets"]
    for key, level, color, label in (("ad", tg["ad"], "tab:blue", f"Ad = {tg['ad']:.3g}"),
                                     ("ugb_hz", tg["ugb_hz"], "tab:orange", f"UGB = {tg['ugb_hz'] / 1e6:.3g} MHz"),
                                     ("irn_v", tg["irn_v"], "tab:red", f"noise = {tg['irn_v'] * 1e9:.3g} nV/rtHz")):
        z = maps[key]
        if np.isfinite(z).any() and np.nanmin(z) < level < np.nanmax(z):
            axis.contour(x, y, z, levels=[level], colors=color, linewidths=1.2)
            axis.plot([], [], color=color, lw=1.2, label=f"{label} (target; blank where the tables refuse)")
    finite = maps["ad"][np.isfinite(maps["ad"])]
    if finite.size:
        levels = sorted({float(f"{v:.2g}") for v in np.percentile(finite, [10, 50, 90])})
        cs = axis.contour(x, y, maps["ad"], levels=levels, colors="tab:blue", linewidths=0.5, linestyles="dotted")
        axis.clabel(cs, fmt="Ad %g", fontsize=6)
    axis.axhline(np.sqrt(i_star * 1e6), color="k", lw=1, label=f"constant power, sized tail {i_star * 1e6:.3g} uA")
    axis.axhline(np.sqrt(i_max * 1e6), color="gray", lw=1, ls="--", label=f"power limit, {i_max * 1e6:.3g} uA")
    tr, line = d["trace"], d["trace"]["line"]
    for name, color in (("A", "tab:green"), ("U", "tab:orange"), ("N", "tab:red")):
        k = tr[name]
        axis.plot(np.sqrt(line["nf_i"][k] * stage.FINGER_W_UM), np.sqrt(i_star * 1e6), "o", color=color,
                  label=f"{name}: Wi {line['nf_i'][k] * stage.FINGER_W_UM:g} um")
    axis.set(xlabel="sqrt(Wi) (um^0.5)", ylabel="sqrt(Iref) (uA^0.5)",
             title=f"Fig. 6.1's plane on SKY130 tables: Li {d['l_i']:g} um, Ll {d['l_l']:g} um ({s['corner']} "
                   f"{s['temp_c']} C)")
    axis.set_xlim(x[0], min(x[-1], 3 * np.sqrt(d["nf_i"] * stage.FINGER_W_UM)))
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, metadata={"Comment": f"generated by tensyn size --plot {png}"})
    plt.close(fig)


def least_power_text(s, a, limits, err):
    """Where the specification's own figures are met, searched up to POWER_SPAN times its power."""
    if not stage.power_moves(err.binding):
        return "no power was searched: more power does not move this refusal"
    top = s["power_uw"] * stage.POWER_SPAN
    try:
        power, _ = stage.least_power_met(s, Path(a.root), a.least_power, limits)
    except (stage.Refused, tables.Uncharacterised) as why:
        return f"the least power that meets it was not searched: {why}"
    if power is None:
        return f"no power up to {top:.4g} uW ({stage.POWER_SPAN:g} times power_uw) meets its own figures"
    step = 100 * (stage.POWER_SPAN ** (0.5 ** stage.POWER_STEPS) - 1)
    return f"its own figures are met from power_uw = {power:.4g} (within {step:.1f}%, searched up to {top:.4g})"


def margin_arg(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number (a fraction, e.g. 0.03)") from None
    if not (math.isfinite(value) and 0 <= value < 1):
        raise argparse.ArgumentTypeError(f"{text!r} must be a fraction in [0, 1) (e.g. 0.03 for 3%)")
    return value


def main_size(argv=None):
    ap = argparse.ArgumentParser(prog="tensyn size", description="size the stage from a specification")
    ap.add_argument("spec")
    ap.add_argument("--least-power", action="store_true", help="the least power that meets every row")
    ap.add_argument("--corners", choices=("all",), help="robust: each row held where the limits file judges it")
    ap.add_argument("--limits", default="signoff/ota5t.limits.toml", help="the limits file of --corners all")
    ap.add_argument("--crossings", help="a crossings' limits file whose Ad, UGB and noise rows --corners all holds too")
    ap.add_argument("--out", default="build/size/design.toml")
    ap.add_argument("--plot", help="PNG of Fig. 6.1's plane")
    ap.add_argument("--root", default=str(tables.ROOT), help="table sets")
    ap.add_argument("--margin", type=margin_arg, default=stage.DEFAULT_MARGIN,
                    help=f"fraction held beyond Ad, UGB and noise where the specification's [margins] gives none "
                         f"(default {stage.DEFAULT_MARGIN:g}; 0 allowed)")
    a = ap.parse_args(argv)
    limits = a.limits if a.corners else None
    try:
        s = specmod.load(a.spec)
        if a.corners and not Path(a.limits).is_file():
            raise specmod.SpecError(f"{a.limits}: no such limits file (--corners all reads it)")
        if a.crossings:
            if not a.corners:
                raise specmod.SpecError("--crossings is held by the robust sizing only (--corners all)")
            if not Path(a.crossings).is_file():
                raise specmod.SpecError(f"{a.crossings}: no such limits file (--crossings reads it)")
            s = {**s, "crossings_path": a.crossings}
        res = stage.size(s, Path(a.root), a.least_power, limits, margin=a.margin)
    except (specmod.SpecError, tables.Uncharacterised) as err:
        print(f"tensyn size: {err}", file=sys.stderr)
        return 2
    except stage.Refused as err:
        print(f"tensyn size: refused: {err}; {least_power_text(s, a, limits, err)}", file=sys.stderr)
        return 1
    first = (f"# generated by {command_line(a.spec, a.least_power, a.corners, a.margin, a.crossings)}: the design "
             f"record of the sizing")
    text = stage.toml_text(res["record"], first, sections(res, s, Path(a.root)))
    write_atomic(a.out, text)
    if a.plot:
        plot_plane(res, s, a.plot, Path(a.root))
    nom = res["nominal"]
    target = res["targets"]["irn_v"]
    if nom["irn_v"] > target:
        print(f"tensyn size: note: the stage's network reads noise_nv = {nom['irn_v'] * 1e9:.4g}, "
              f"{100 * (nom['irn_v'] / target - 1):.2f}% above the target {target * 1e9:.4g}: the noise step holds "
              f"eq. 6.9's root on eq. 6.2's thermal noise (a listed miss, tensyn:noise_step_network)")
    aimed, sized, kept = res["margins_aimed"], res["margins"], res["held"]
    short = [k for k in stage.HELD if sized[k] < aimed[k] * (1 - 1e-9)]
    print("tensyn size: margins aimed " + ", ".join(f"{k} {100 * aimed[k]:.3g}%" for k in stage.HELD)
          + ("; the tables reach " + ", ".join(f"{k} {100 * sized[k]:.3g}%" for k in short) + " only" if short
             else "") + "; held " + ", ".join(f"{k} {100 * kept[k]:.3g}%" for k in stage.HELD))
    print(f"tensyn size: {a.out}: Li {res['design']['l_i']:g} um, Wi {2 * res['design']['nf_i']} um, "
          f"Ll {res['design']['l_l']:g} um, tail {res['i_tail'] * 1e6:.4g} uA; predicted ad = {nom['ad']:.4g}, "
          f"ugb_mhz = {nom['ugb_hz'] / 1e6:.4g}, noise_nv = {nom['irn_v'] * 1e9:.4g}, "
          f"power_uw = {nom['power_w'] * 1e6:.4g}")
    return 0


def main_bound(argv=None):
    ap = argparse.ArgumentParser(prog="tensyn bound", description="the loaded Ad*UGB bound of a specification")
    ap.add_argument("spec")
    ap.add_argument("--root", default=str(tables.ROOT))
    a = ap.parse_args(argv)
    try:
        s = specmod.load(a.spec)
        b, requested, i_tail = bound.report(s, Path(a.root))
    except (specmod.SpecError, tables.Uncharacterised) as err:
        print(f"tensyn bound: {err}", file=sys.stderr)
        return 2
    except stage.Refused as err:
        print(f"tensyn bound: refused: {err}", file=sys.stderr)
        return 1
    print("\n".join(bound.lines(b, requested, i_tail)))
    return 0
