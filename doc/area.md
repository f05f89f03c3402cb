# Least area: the curve, the predicted layout area and three laid-out instances

Use case 2 of the specification; "A CAD Tool for the Optimal Synthesis of Input Stage Differential Amplifier",
section 6.3.2 (Fig. 6.8). `tensyn area designs/ota5t/spec.toml --design designs/ota5t/design.toml --powers 12
--csv doc/area-power.csv --png doc/area-power.png --instances` (`make area-curve`), 2026-12-26, with the code and design of 7976618 (250 s): at each power
the pair and the load are searched jointly over the L grid and 30 gm/ID values each (the pair's widths
vectorised), the tail is fixed by its current, the reference is ota5t's; the objective is gate area plus
resistor area; the designs kept meet ota5t's targets (its limits less the margins of spec.toml) at tt 27 C by
the tables. The reference and the spare sinks take 27.44 uW, and the least feasible power is 53.50 uW (25.85 and
51.90 uW before the switched start-up of the core, whose sense branch draws about 0.9 uA at tt 27 C).
The curve and its instances were made with the specification of 7976618 (UGB margin 15%, noise margin 10%, no
offset aim). ota5t's specification now holds a UGB margin of 10%, a noise margin of 5% and an offset sigma of
1.5 mV, and the curve has not been run again with it; the instances keep their own limits and sign-off.

![least area against power](area-power.png)

| power (uW) | gate + resistor (um^2) | predicted layout (um^2) | Li (um) | pair fingers | Ll (um) | load fingers | tail fingers |
|---|---|---|---|---|---|---|---|
| 53.50 | 322.9 | 2728.8 | 0.5 | 60 | 1.5 | 2 | 7 |
| 57.73 | 232.9 | 2276.6 | 0.25 | 32 | 0.75 | 2 | 8 |
| 61.95 | 224.9 | 2391.0 | 0.25 | 24 | 0.25 | 2 | 9 |
| 66.18 | 221.7 | 2391.0 | 0.25 | 16 | 0.35 | 2 | 10 |
| 70.41 | 222.9 | 2505.4 | 0.25 | 12 | 0.5 | 2 | 11 |
| 74.64 | 224.9 | 2505.4 | 0.25 | 12 | 0.25 | 2 | 12 |
| 78.86 | 232.9 | 2619.8 | 0.25 | 16 | 0.25 | 2 | 13 |
| 83.09 | 230.9 | 2619.8 | 0.25 | 8 | 0.5 | 2 | 14 |
| 87.32 | 232.9 | 2734.2 | 0.25 | 8 | 0.25 | 2 | 15 |
| 91.55 | 236.9 | 2734.2 | 0.25 | 8 | 0.25 | 2 | 16 |
| 95.77 | 240.9 | 2848.6 | 0.25 | 8 | 0.25 | 2 | 17 |
| 100.00 | 244.9 | 2848.6 | 0.25 | 8 | 0.25 | 2 | 18 |

The gate area falls from the least power to about 66 uW (the pair shrinks as its current grows) and rises
after (the tail's fingers grow with the current); the reference's devices (but the tail) and its resistors are a fixed
162.9 um^2 of it (146.0 of gates, 16.9 of resistor bodies). The predicted layout area is ten times the gate area: rings, wells, wiring and the reference's
compartments. Peak resident memory: 229 MB for the whole run of 12 powers and its bisection, 243 MB for one
power in a process of its own (`tests/test_area.py`; design review DR9, under 1 GB). Not run: the curve at other
corners, or with the stage's own margins at zero.

## Predicted against drawn area

`make area-check` (`python -m tensyn.layout.area_check DESIGN.toml LAYOUT.gds`, 20%) and the sign-off column
are from `bash .ci/run` at ecd9219, 2026-12-27:

| instance | power row (uW) | predicted (um^2) | drawn prBoundary (um^2) | error | sign-off |
|---|---|---|---|---|---|
| ota5t | 100 | 2962.9 | 2962.9 | 0.00% | `signoff run signoff/ota5t.toml`: SIGNOFF PASS |
| ota5t_area_54uw (least feasible) | 54 | 2728.8 | 2728.8 | 0.00% | `signoff run signoff/ota5t_area_54uw.toml`: SIGNOFF PASS |
| ota5t_area_79uw (middle) | 79 | 2619.8 | 2619.8 | 0.00% | `signoff run signoff/ota5t_area_79uw.toml`: SIGNOFF PASS |
| ota5t_area_100uw | 100 | 2848.6 | 2848.6 | 0.00% | `signoff run signoff/ota5t_area_100uw.toml`: SIGNOFF PASS |

The prediction is exact because it is the generator's own pitch arithmetic and `place.py` stops the build when
Magic's cells sit elsewhere; the 20% row therefore tests that the arithmetic is run on the design's record and
that the GDS's prBoundary is read (`tests/test_area_check.py`: a case just past 20% either side fails, a
missing GDS or prBoundary fails). The instances' rows, all at tt 27 C (their own limits files, beside the
locked table): 54 uW instance 52.4 uW, Ad 114.7, UGB 35.8 MHz, noise 18.69 nV/rtHz; 79 uW instance 73.4 uW,
Ad 36.0, UGB 81.3 MHz, noise 16.96; 100 uW instance 90.6 uW, Ad 36.8, UGB 105.1 MHz, noise 17.82 (extracted).
The measured power lies under the curve's: the tail's fingers carry the reference's unit current at tt 27 C,
about 10% under the spare nominal that the search plans with.

## Layout matching (issue of the layout review)

Measured with klayout.db on ota5t's GDS before (main at the reference's landing) and after the load's dummies,
and the extracted figures of `signoff run signoff/ota5t.toml --only spec` (sf and fs at 125 C). Both columns are
of the layout with the pair at L 0.5 um (2473.2 um^2); the later layouts with the pair at L 0.25 um (2264.8 um^2,
and 2276.6 um^2 with the switched start-up) were not measured this way.

| figure | before | after |
|---|---|---|
| load | M3 M4 M4 M3, no dummies; M3's units 1.52 um from the n-well's side edge, M4's 3.25 um | a dummy at each row end, tied to vdd_stage: M3 at 3.25 um, M4 at 4.98 um, each unit between two others |
| pair's tracks | nd, vout, tail | nd, tail, vout (the tail track between the drains) |
| prBoundary | 2473.2 um^2 | 2473.2 um^2 |
| wiring capacitance, all | 282.7 fF | 287.8 fF |
| nd to vout / tail to vout / all on vout | 7.49 / 16.86 / 39.5 fF | 3.65 / 19.99 / 39.0 fF |
| UGB at fs 125 C / at sf 125 C (worst) | 35.44 / 31.58 MHz | 35.72 / 31.85 MHz |
| share of the block at least 0.5 um from any shape | 34.6% | 34.0% |

The tail mirror and its diode are unit fingers with dummies in the mirror's compartment, the spares beside the
diode (drawn with the reference). Not closed: the empty space beside the two n-wells (the load's above the
frame, the reference's below it) is most of the 34%; a floorplan that moves the reference's lvt pfets into the
frame was not tried.
