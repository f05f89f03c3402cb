"""Bad input to the specification and to `tensyn size` / `tensyn bound`: one line naming the field, exit 2,
nothing written; a refusal exits 1 with one "refused: <binding>: ..." line and writes nothing.

The commands are called in-process (tensyn.size.main_size / main_bound) with the real tables under build/tables
given by --root; one case runs `python3 -m tensyn size` itself. Real sizing runs on the tt 27 C set are kept
few: the refusal at noise_nv = 1, the one good specification that shows --out is written when all is well, and
the --root case run from another folder.
"""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from tensyn import size, spec, tables

ROOT = Path(__file__).resolve().parent.parent
REAL_ROOT = ROOT / "build/tables"

GOOD = {"power_uw": 100.0, "ad": 30.0, "ugb_mhz": 30.0, "noise_nv": 20.0, "cl_pf": 0.5}


def toml_text(fields, margins=None):
    """A specification as TOML: numbers as written, strings quoted, and a [margins] table if given."""
    lines = []
    for k, v in fields.items():
        if isinstance(v, str):
            lines.append(f"{k} = {json.dumps(v)}")
        elif isinstance(v, bool):
            lines.append(f"{k} = {str(v).lower()}")
        else:
            lines.append(f"{k} = {v}")          # floats as Python prints them: 100.0, nan, inf are TOML too
    if margins is not None:
        lines += ["", "[margins]"] + [f"{k} = {v}" for k, v in margins.items()]
    return "\n".join(lines) + "\n"


def with_(**changes):
    out = dict(GOOD)
    out.update(changes)
    return out


def without(key):
    return {k: v for k, v in GOOD.items() if k != key}


# (case, TOML text, what the line must say)
BAD = []
for _key in GOOD:
    BAD.append((f"{_key}_missing", toml_text(without(_key)), f"{_key} is missing"))
    BAD.append((f"{_key}_negative", toml_text(with_(**{_key: -GOOD[_key]})),
                f"{_key} = -{GOOD[_key]:g} must be above zero"))
    BAD.append((f"{_key}_zero", toml_text(with_(**{_key: 0.0})), f"{_key} = 0 must be above zero"))
BAD += [
    ("corner_xx", toml_text(with_(corner="xx")), "corner = 'xx' is not one of tt, ss, ff, sf, fs"),
    ("temp_85", toml_text(with_(temp_c=85)), "temp_c = 85 is not one of -40, 27, 125 C"),
    ("power_with_unit", toml_text(with_(power_uw="100uW")), "power_uw = '100uW' is not a number"),
    ("ad_in_words", toml_text(with_(ad="thirty")), "ad = 'thirty' is not a number"),
    ("cl_true", toml_text(with_(cl_pf=True)), "cl_pf = True is not a number"),
    ("ad_nan", toml_text(with_(ad=float("nan"))), "ad = nan is not a finite number"),
    ("ugb_inf", toml_text(with_(ugb_mhz=float("inf"))), "ugb_mhz = inf is not a finite number"),
    ("unknown_field", toml_text(with_(gain_db=30.0)), "unknown field gain_db"),
    ("unknown_margin", toml_text(GOOD, {"gain": 0.1}), "unknown field margins.gain"),
    ("margins_not_a_table", toml_text(with_(margins=0.1)), "[margins] must be a table"),
    ("garbled_toml", "power_uw = 100.0\nad = = 30\n", "not TOML"),
    ("unclosed_array", "power_uw = [100.0\n", "not TOML"),
    ("tail_only", toml_text(with_(tail_nominal_ua=14.7)), "spare_nominal_ua is missing (tail_nominal_ua is given"),
    ("spare_only", toml_text(with_(spare_nominal_ua=2.2)), "tail_nominal_ua is missing (spare_nominal_ua is given"),
    ("margin_ad_one", toml_text(GOOD, {"ad": 1.0}), "margins.ad = 1 must lie in [0, 1)"),
    ("margin_noise_negative", toml_text(GOOD, {"noise": -0.1}), "margins.noise = -0.1 must lie in [0, 1)"),
    ("margin_area_past_one", toml_text(GOOD, {"area": 1.5}), "margins.area = 1.5 must lie in [0, 1)"),
    ("vcm_at_vdd", toml_text(with_(vcm_v=1.8)), "vcm_v = 1.8 must lie between 0 and vdd_v = 1.8"),
    ("vcm_over_vdd", toml_text(with_(vcm_v=1.2, vdd_v=1.1)), "vcm_v = 1.2 must lie between 0 and vdd_v = 1.1"),
    ("vcm_zero", toml_text(with_(vcm_v=0.0)), "vcm_v = 0 must be above zero"),
    ("offset_zero", toml_text(with_(offset_mv=0.0)), "offset_mv = 0 must be above zero"),
    ("offset_with_unit", toml_text(with_(offset_mv="1.5mV")), "offset_mv = '1.5mV' is not a number"),
]


def run(command, argv, capsys):
    """(exit code, stdout, stderr) of `tensyn size` or `tensyn bound` in-process; a traceback is a failure."""
    main = size.main_size if command == "size" else size.main_bound
    try:
        rc = main([str(a) for a in argv])
    except Exception as err:                     # not a one-line error: report it as the failed check it is
        raise AssertionError(f"tensyn {command} raised {type(err).__name__}: {err}") from err
    out, err = capsys.readouterr()
    return rc, out, err


def one_line(command, err):
    lines = err.splitlines()
    assert len(lines) == 1 and err.endswith("\n"), f"not one line on stderr: {err!r}"
    assert lines[0].startswith(f"tensyn {command}: "), lines[0]
    return lines[0]


def argv_of(command, spec_path, out_dir, root=REAL_ROOT):
    argv = [spec_path, "--root", root]
    return argv + ["--out", out_dir / "design.toml"] if command == "size" else argv


def files_in(folder):
    return sorted(p.name for p in Path(folder).iterdir())


@pytest.fixture
def out_dir(tmp_path):
    folder = tmp_path / "out"
    folder.mkdir()
    return folder


def write_spec(tmp_path, text):
    folder = tmp_path / "spec"
    folder.mkdir(exist_ok=True)
    path = folder / "spec.toml"
    path.write_text(text)
    return path


# --- the reader refuses: one line naming the field, exit 2, nothing written -------------------------------------

@pytest.mark.parametrize("command", ["size", "bound"])
@pytest.mark.parametrize("case,text,says", BAD, ids=[c[0] for c in BAD])
def test_bad_specification(command, case, text, says, tmp_path, out_dir, capsys):
    path = write_spec(tmp_path, text)
    rc, out, err = run(command, argv_of(command, path, out_dir), capsys)
    line = one_line(command, err)
    assert says in line
    assert str(path) in line
    assert rc == 2
    assert out == ""
    assert files_in(out_dir) == []


@pytest.mark.parametrize("command", ["size", "bound"])
def test_missing_specification_file(command, tmp_path, out_dir, capsys):
    path = tmp_path / "nospec.toml"
    rc, out, err = run(command, argv_of(command, path, out_dir), capsys)
    assert one_line(command, err) == f"tensyn {command}: {path}: no such specification"
    assert rc == 2
    assert files_in(out_dir) == []


def test_reader_refuses_with_spec_error(tmp_path):
    """The reader itself raises SpecError (a ValueError) naming the field, for each case of BAD."""
    for case, text, says in BAD:
        path = write_spec(tmp_path, text)
        with pytest.raises(spec.SpecError) as err:
            spec.load(path)
        assert says in str(err.value), case
        assert "\n" not in str(err.value), case


def test_command_line_itself(tmp_path, out_dir):
    """`python3 -m tensyn size` from the repository root: exit 2, one line naming the field, nothing written."""
    path = write_spec(tmp_path, toml_text(without("cl_pf")))
    run_ = subprocess.run([sys.executable, "-m", "tensyn", "size", str(path), "--out", str(out_dir / "design.toml")],
                          cwd=ROOT, capture_output=True, text=True)
    assert run_.stderr == f"tensyn size: {path}: cl_pf is missing\n"
    assert run_.returncode == 2
    assert run_.stdout == ""
    assert files_in(out_dir) == []


# --- just inside and just past each limit ---------------------------------------------------------------------

def test_margin_just_under_one_passes_the_reader(tmp_path):
    s = spec.load(write_spec(tmp_path, toml_text(GOOD, {"ad": 0.999})))
    assert s["margins"] == {"ad": 0.999, "ugb": 0.0, "noise": 0.0, "area": 0.0}
    with pytest.raises(spec.SpecError, match=r"margins.ad = 1 must lie in \[0, 1\)"):
        spec.load(write_spec(tmp_path, toml_text(GOOD, {"ad": 1.0})))


def test_margin_zero_passes_the_reader(tmp_path):
    s = spec.load(write_spec(tmp_path, toml_text(GOOD, {"ugb": 0.0})))
    assert s["margins"]["ugb"] == 0.0


def test_vcm_just_under_vdd_passes_the_reader(tmp_path):
    s = spec.load(write_spec(tmp_path, toml_text(with_(vcm_v=1.799))))
    assert (s["vcm_v"], s["vdd_v"]) == (1.799, 1.8)
    with pytest.raises(spec.SpecError, match="vcm_v = 1.8 must lie between 0 and vdd_v = 1.8"):
        spec.load(write_spec(tmp_path, toml_text(with_(vcm_v=1.8))))


def test_bias_given_whole_passes_the_reader(tmp_path):
    s = spec.load(write_spec(tmp_path, toml_text(with_(tail_nominal_ua=14.7, spare_nominal_ua=2.2))))
    assert s["bias"] and (s["tail_nominal_ua"], s["spare_nominal_ua"]) == (14.7, 2.2)


# --- tables not built ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("command", ["size", "bound"])
def test_tables_not_built(command, tmp_path, out_dir, capsys):
    """--root at an empty folder: the set tt_27 is named, exit 2, nothing written."""
    empty = tmp_path / "tables"
    empty.mkdir()
    path = write_spec(tmp_path, toml_text(GOOD))
    rc, out, err = run(command, argv_of(command, path, out_dir, empty), capsys)
    line = one_line(command, err)
    assert f"set tt_27 is not built under {empty}; no set is built there" in line
    assert rc == 2
    assert out == ""
    assert files_in(out_dir) == []


@pytest.mark.parametrize("command", ["size", "bound"])
def test_temperature_set_not_built(command, tmp_path, out_dir, capsys):
    """A root holding only tt_27 (its manifest): a specification at 125 C names tt_125 and the nearest built."""
    root = tmp_path / "tables"
    (root / "tt_27").mkdir(parents=True)
    tables.write_manifest(root / "tt_27", "tt", 27, {"model_lib": "none", "model_sha256": "none", "ngspice": "none"})
    path = write_spec(tmp_path, toml_text(with_(temp_c=125)))
    rc, out, err = run(command, argv_of(command, path, out_dir, root), capsys)
    assert "set tt_125 is not built" in one_line(command, err)
    assert "nearest characterised set built: tt_27" in err
    assert rc == 2
    assert files_in(out_dir) == []


# --- refusals: exit 1, one line "refused: <binding>: ...", nothing written -----------------------------------

def test_size_refuses_a_noise_beyond_reach(tmp_path, out_dir, capsys):
    """noise_nv = 1 at power_uw = 50 on the tt 27 C set (one real sizing run)."""
    path = write_spec(tmp_path, toml_text(with_(power_uw=50.0, noise_nv=1.0)))
    rc, out, err = run("size", argv_of("size", path, out_dir), capsys)
    line = one_line("size", err)
    assert line.startswith("tensyn size: refused: ")
    binding = line.removeprefix("tensyn size: refused: ").split(":")[0]
    assert binding in ("flicker floor", "noise"), line
    assert "against 1 nV/rtHz" in line
    assert rc == 1
    assert out == ""
    assert files_in(out_dir) == []


@pytest.mark.parametrize("command", ["size", "bound"])
def test_power_left_for_no_tail(command, tmp_path, out_dir, capsys):
    """power_uw = 5 with the bias (tail 14.7 uA, spare 2.2 uA): the three spare branches alone draw 11.9 uW."""
    path = write_spec(tmp_path, toml_text(with_(power_uw=5.0, tail_nominal_ua=14.7, spare_nominal_ua=2.2)))
    rc, out, err = run(command, argv_of(command, path, out_dir), capsys)
    line = one_line(command, err)
    assert line.startswith(f"tensyn {command}: refused: power: power_uw = 5 leaves no current for the stage")
    if command == "size":
        assert line.endswith("(within 3.7%, searched up to 50)") and "its own figures are met from power_uw" in line
    assert rc == 1
    assert out == ""
    assert files_in(out_dir) == []


def test_good_specification_writes_one_file(tmp_path, out_dir, capsys, monkeypatch):
    """The control: the same harness on a specification within reach writes design.toml and nothing else (one
    real sizing run, from the repository root)."""
    monkeypatch.chdir(ROOT)
    path = write_spec(tmp_path, toml_text(GOOD))
    rc, out, err = run("size", argv_of("size", path, out_dir), capsys)
    assert (rc, err) == (0, "")
    lines = out.splitlines()
    assert len(lines) == 2 and lines[0].startswith("tensyn size: margins aimed ad 3%, ugb 3%, noise 3%; held ad ")
    assert lines[1].startswith(f"tensyn size: {out_dir / 'design.toml'}: ")
    assert files_in(out_dir) == ["design.toml"]
    assert (out_dir / "design.toml").read_text().startswith(f"# generated by tensyn size {path}")


# --- found broken in the product code by these cases, and mended ---------------------------------------------

@pytest.mark.parametrize("command", ["size", "bound"])
def test_specification_not_text(command, tmp_path, out_dir, capsys):
    path = tmp_path / "spec.toml"
    path.write_bytes(b"\xff\xfe power_uw = 100\n")
    rc, out, err = run(command, argv_of(command, path, out_dir), capsys)
    assert str(path) in one_line(command, err)
    assert rc == 2
    assert files_in(out_dir) == []


@pytest.mark.parametrize("command", ["size", "bound"])
def test_specification_is_a_folder(command, tmp_path, out_dir, capsys):
    folder = tmp_path / "spec.toml"
    folder.mkdir()
    rc, out, err = run(command, argv_of(command, folder, out_dir), capsys)
    assert str(folder) in one_line(command, err)
    assert rc == 2
    assert files_in(out_dir) == []


def test_root_given_from_another_folder(tmp_path, out_dir):
    """`tensyn size --root <the real tables>` run outside the repository writes the design (one real run)."""
    path = write_spec(tmp_path, toml_text(GOOD))
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    run_ = subprocess.run([sys.executable, "-m", "tensyn", "size", str(path), "--root", str(REAL_ROOT),
                           "--out", str(out_dir / "design.toml")], cwd=tmp_path, env=env, capture_output=True,
                          text=True)
    assert run_.returncode == 0, run_.stderr.strip().splitlines()[-1:]
    assert files_in(out_dir) == ["design.toml"]
