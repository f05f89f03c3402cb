"""Writes the design-record faults of ota5t as patches against designs/ota5t/design.toml.

    python tests/faults/design_patches.py

Each patch is a deliberate test bug that signoff's faults check applies to a copy of the project; the record
changes whenever `make size commit-design` rewrites it, so the patches are made from it here, never by hand.
The first lines of each say what it breaks and which row must catch it.
"""
import difflib
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RECORD = "designs/ota5t/design.toml"
HERE = Path(__file__).resolve().parent


def blocks(text):
    """The record split into its [[device]] blocks (by name) and the rest, in order."""
    parts = re.split(r"(?m)^(?=\[\[device\]\]\n|\[predicted\]\n)", text)
    return parts


def device(parts, name):
    for i, p in enumerate(parts):
        if p.startswith("[[device]]") and re.search(rf'(?m)^name = "{name}"$', p):
            return i
    raise SystemExit(f"{RECORD}: no device {name}")


def set_key(parts, name, key, fn):
    i = device(parts, name)
    m = re.search(rf"(?m)^{key} = (\S+)$", parts[i])
    if not m:
        raise SystemExit(f"{RECORD}: {name} has no {key}")
    old = m.group(1)
    new = fn(old)
    parts[i] = parts[i][:m.start(1)] + new + parts[i][m.end(1):]
    return old, new


def short_out(parts, name):
    """The device's source moved onto its drain: every terminal on one net, so it carries no current (the
    device stays drawn, so the layout and the netlist keep their rows)."""
    i = device(parts, name)
    m = re.search(r'(?m)^pins = \{d = "(\w+)", g = "(\w+)", s = "(\w+)", b = "(\w+)"\}$', parts[i])
    if not m:
        raise SystemExit(f"{RECORD}: {name} pins not in the form d, g, s, b")
    parts[i] = parts[i][:m.start(3)] + m.group(1) + parts[i][m.end(3):]


def patch(name, head, parts, text):
    new = "".join(parts)
    diff = difflib.unified_diff(text.splitlines(True), new.splitlines(True), f"a/{RECORD}", f"b/{RECORD}", n=3)
    body = "".join(diff)
    if not body:
        raise SystemExit(f"{name}: the patch changes nothing")
    (HERE / f"{name}.patch").write_text(head.strip() + "\n\n" + body.replace(f"--- a/{RECORD}\t", f"--- a/{RECORD}"))


def main():
    text = (ROOT / RECORD).read_text()
    by_role = {}
    for p in blocks(text):
        if p.startswith("[[device]]"):
            by_role[re.search(r'(?m)^role = "(\w+)"$', p).group(1)] = re.search(r'(?m)^name = "(\w+)"$', p).group(1)

    parts = blocks(text)
    o, n = set_key(parts, by_role["bias_diode"], "nf", lambda v: str(2 * int(v)))
    nt = re.search(r'(?m)^nf = (\d+)$', parts[device(parts, by_role["tail"])]).group(1)
    patch("tail_mirror_halved", f"""
This is a deliberate test bug: it halves the tail mirror ratio of ota5t (the bias diode {by_role['bias_diode']} from {o} to
{n} fingers against the tail {by_role['tail']} of {nt}). The specification's faults, item 3: it must break the UGB row
and the tail-current row. Applied to a copy by signoff's faults check; the build remakes the netlist and the
layout. Written by tests/faults/design_patches.py from the design record.""", parts, text)

    parts = blocks(text)
    o, n = set_key(parts, by_role["vgsr_res"], "segments", lambda v: str(int(v) // 2))
    patch("reference_resistor_halved", f"""
This is a deliberate test bug: it shortens the reference's resistor {by_role['vgsr_res']} (of the VGS/R branch, which
carries most of the summed current) by half its squares, from {o} to {n} segments. The specification's faults,
item 4: it must break the tail-current row. Applied to a copy by signoff's faults check; the build remakes the
netlist and the layout. Written by tests/faults/design_patches.py from the design record.""", parts, text)

    for role, row in (("spare_a", "spare_a_current"), ("spare_b", "spare_b_current")):
        parts = blocks(text)
        o, n = set_key(parts, by_role[role], "nf", lambda v: str(3 * int(v)))
        patch(f"{role}_broken", f"""
This is a deliberate test bug: it triples the {role.replace('_', ' ')} sink {by_role[role]} of ota5t (from {o} to {n} fingers), so
that branch draws about three times its nominal current while the other spare stays as designed. Design
review R5: the binding project row {row} must fail. Applied to a copy by signoff's faults check; the
build remakes the netlist and the layout. Written by tests/faults/design_patches.py from the design record.""",
              parts, text)

    parts = blocks(text)
    short_out(parts, by_role["startup_inject"])
    patch("startup_removed_core", f"""
This is a deliberate test bug: it removes the start-up of the reference's beta-multiplier core: the
injector from p1 to n1, {by_role['startup_inject']}, gets its source on its own drain, so it carries no current. The sense
node that {by_role['startup_sense_p']} and {by_role['startup_sense_n']} drive stays as designed, and so does the VGS/R branch's start-up.
Released from zero current, the core stays dead, and the binding project row core_loop must fail.
Applied to a copy by signoff's faults check; the build remakes the netlist and the layout. Written by
tests/faults/design_patches.py from the design record.""", parts, text)

    parts = blocks(text)
    short_out(parts, by_role["startup_vgsr"])
    patch("startup_removed_vgsr", f"""
This is a deliberate test bug: it removes the start-up path of the reference's VGS/R branch: its diode from
pv to xv, {by_role['startup_vgsr']}, gets its source on its own drain, so the path carries no current. The core's
start-up stays as designed. Second review S1: released from zero
current, the branch stays dead, and the binding project row vgsr_loop must fail. Applied to a copy by
signoff's faults check; the build remakes the netlist and the layout. Written by tests/faults/design_patches.py
from the design record.""", parts, text)

    parts = blocks(text)
    o, n = set_key(parts, by_role["vgsr_res"], "segments", lambda v: str(int(v) + 1))
    patch("stale_view", f"""
This is a deliberate test bug: it changes the design record of ota5t ({by_role['vgsr_res']} from {o} to {n} segments) without
copying the views that follow from it (no make commit-views), so the committed schematic and netlist are
stale against a fresh build. Design review DR12: the rebuilt check must fail. Written by
tests/faults/design_patches.py from the design record.""", parts, text)


if __name__ == "__main__":
    main()
