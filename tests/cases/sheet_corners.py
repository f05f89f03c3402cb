"""The tail of ota5t at the resistor's sheet corners: the kit's `ll` (res low, -300 ohm/sq) and `hh` (res high,
+300 ohm/sq) sections, fets typical, 27 C; reported in designs/ota5t/README.md, judged by no row (the
specification's corners leave resistors typical).

    python tests/cases/sheet_corners.py

Runs benches/bias.sp on designs/ota5t/ota5t.spice (schematic) with the section swapped into the kit's .lib
line; prints 'name = number' figures. A run that fails raises.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tensyn import bench, ngspice  # noqa: E402

FIGS = ["tail_ua", "tail_error_pct"]
LOOPS = ["core_res_mv", "vgsr_res_mv"]


def run(section):
    deck = bench.instance(ROOT / "benches/bias.sp", ROOT / "designs/ota5t/ota5t.spice", "tt", 27)
    lib = f".lib {ngspice.kit_library()} tt"
    if lib not in deck:
        raise SystemExit("the bench's kit line was not found")
    deck = deck.replace(lib, f".lib {ngspice.kit_library()} {section}")
    return ngspice.run(deck, ROOT / f"build/tests/sheet_corners/{section}", FIGS, lists=LOOPS)


def main():
    for section, what in (("tt", "typical"), ("ll", "res low"), ("hh", "res high")):
        f = run(section)
        print(f"{section}_tail_ua = {f['tail_ua']:.4g}")
        print(f"{section}_tail_error_pct = {f['tail_error_pct']:.3g}")
        print(f"{section}_core_res_mv = {f['core_res_mv'][0]:.4g}")
        print(f"{section}_vgsr_res_mv = {f['vgsr_res_mv'][0]:.4g}")


if __name__ == "__main__":
    main()
