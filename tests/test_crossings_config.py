# --------------------------------------------------------------------------------------------------------------
# test_crossings_config.py  the crossings kept apart from ota5t's sign-off
# --------------------------------------------------------------------------------------------------------------
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MAIN = ROOT / "signoff/ota5t.toml"
CROSSINGS = ROOT / "signoff/ota5t_crossings.toml"
LIMITS = ROOT / "signoff/ota5t_crossings.limits.toml"

# name, process, temperature, supply, resistor sheet
CORNERS = [
    ("ss_m40_rhigh", "ss", -40, 1.8, "high"), ("ss_m40_rlow", "ss", -40, 1.8, "low"),
    ("ff_125_rhigh", "ff", 125, 1.8, "high"), ("ff_125_rlow", "ff", 125, 1.8, "low"),
    ("ff_125_1v62", "ff", 125, 1.62, "typ"), ("ss_m40_1v62", "ss", -40, 1.62, "typ"),
    ("sf_m40_rhigh", "sf", -40, 1.8, "high"), ("sf_m40_rlow", "sf", -40, 1.8, "low"),
    ("sf_125_rhigh", "sf", 125, 1.8, "high"), ("sf_125_rlow", "sf", 125, 1.8, "low"),
    ("fs_m40_rhigh", "fs", -40, 1.8, "high"), ("fs_m40_rlow", "fs", -40, 1.8, "low"),
    ("fs_125_rhigh", "fs", 125, 1.8, "high"), ("fs_125_rlow", "fs", 125, 1.8, "low"),
    ("sf_125_rhigh_1v62", "sf", 125, 1.62, "high"), ("ff_125_rlow_1v62", "ff", 125, 1.62, "low"),
    ("tt_125_rhigh", "tt", 125, 1.8, "high"), ("tt_125_rlow", "tt", 125, 1.8, "low"),
    ("tt_27_1v62", "tt", 27, 1.62, "typ"), ("tt_27_1v98", "tt", 27, 1.98, "typ"),
]

# name, figure, min, max, unit
ROWS = [
    ("ad", "ac.ad", 30, None, "V/V"),
    ("ugb", "ac.ugb_mhz", 30, None, "MHz"),
    ("noise", "noise.vin_10mhz_nv", None, 20, "nV/rtHz"),
    ("tail_current", "bias.tail_error_pct", -25, 25, "%"),
    ("spare_a_current", "bias.spare_a_error_pct", -25, 25, "%"),
    ("spare_b_current", "bias.spare_b_error_pct", -25, 25, "%"),
    ("core_loop", "bias.core_res_mv", 30, 130, "mV"),
    ("vgsr_loop", "bias.vgsr_res_mv", 350, 800, "mV"),
    ("startup", "startup.t_us", None, 5, "us"),
]


def assert_no_corner(text):
    """A configuration's own text declares no [[corner]]; a text that does not parse raises."""
    declared = tomllib.loads(text).get("corner", [])
    assert declared == [], f"the configuration declares corners {[corner.get('name') for corner in declared]}"


def test_main_configuration_declares_no_corner():
    assert_no_corner(MAIN.read_text())


def test_a_declared_corner_fails():
    text = MAIN.read_text() + '\n[[corner]]\nname = "sf_125_rhigh"\nprocess = "sf"\nvdd = 1.8\ntemp = 125\n'
    with pytest.raises(AssertionError, match="sf_125_rhigh"):
        assert_no_corner(text)


def test_a_garbled_configuration_fails():
    with pytest.raises(tomllib.TOMLDecodeError):
        assert_no_corner(MAIN.read_text() + '\n[[corner]\nname = "ss_m40_rhigh\n')


def test_corners():
    found = []
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        sheet = corner.get("res", "typ")
        assert corner.get("cap", "typ") == sheet, corner["name"]
        assert corner["params"]["cload"] == 0.5e-12, corner["name"]
        found.append((corner["name"], corner["process"], corner["temp"], corner["vdd"], sheet))
    assert found == CORNERS


def test_rows():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    assert [(row["name"], row["figure"], row.get("min"), row.get("max"), row["unit"]) for row in rows] == ROWS
    assert all(row.get("about") and "at" not in row for row in rows)
    assert [row["name"] for row in rows if row.get("stretch")] == ["startup"]
    noise = next(row for row in rows if row["name"] == "noise")
    assert noise["corners"] == [name for name, process, *_ in CORNERS if process == "tt"] and noise["reason"]


@pytest.mark.parametrize("name", ["core_loop", "vgsr_loop"])
def test_loop_bands_equal_the_main_configuration(name):
    main = {row["name"]: row for row in tomllib.loads(MAIN.read_text())["spec"]}
    crossings = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    assert (crossings[name]["min"], crossings[name]["max"]) == (main[name]["min"], main[name]["max"])


def test_configuration_is_apart():
    config = tomllib.loads(CROSSINGS.read_text())
    assert config["include"] == "signoff/ota5t_crossings.limits.toml"
    assert [bench["name"] for bench in config["bench"]] == ["bias", "ac", "startup", "noise"]
    assert "fault" not in config and "rebuilt" not in config


def test_signoff_validates():
    done = subprocess.run(["signoff", "validate", str(CROSSINGS.relative_to(ROOT))], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
