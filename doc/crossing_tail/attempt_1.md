# Tail at the resistor's sheet corners, attempt 1: a flatter core and VGS/R mix

The reference's tail is the sum of the beta-multiplier core and the VGS/R branch. The core is PTAT and the
VGS/R branch falls with temperature, so the core's share sets how flat the sum is over the fets and the
temperature on the simulated (flat) resistor. The sheet alone moves the tail from 22.25 to 30.68 uA at tt 27 C
(`python tests/cases/sheet_corners.py` at b33cd18), a ratio of 1.38, so for the union to fit +/-25% of one
nominal (a ratio of 1.67) the spread over the fets and the temperature would have to fall under 1.21.

The reference was re-sized by `tensyn.bias.size_reference(..., share=S)` at the core shares 0.07 (the present
design), 0.15, 0.25, 0.35 and 0.50, each run on the schematic in `benches/bias.sp` at the 15 typical points, and
the flattest at all 45 points (five process corners, -40, 27 and 125 C, the resistor typical, low and high,
1.8 V). The tail is read from the bench's three copies.

Run: `python3 tests/cases/crossing_tail.py --variants present,share --jobs 3` at b33cd18, 2026-12-26.

| core share | 15 typical points: ratio | 45 points (uA) | ratio | band about the centre |
|---|---|---|---|---|
| 0.07 (present) | 1.338 | 18.56 to 34.29 | 1.848 | +/-29.8% |
| 0.15 | 1.283 | 18.52 to 32.93 | 1.778 | +/-28.0% |
| 0.25 | 1.331 | not run | | |
| 0.35 | 1.286 | not run | | |
| 0.50 | 1.437 | not run | | |

The flattest share reaches 1.283 over the fets and the temperature, short of 1.21, and the 45 points span
+/-28.0%. A larger core share also adds sheet sensitivity, because the core's current goes nearly as 1/R^2.
The row is missed.
