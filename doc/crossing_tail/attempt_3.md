# Tail at the resistor's sheet corners, attempt 3: a share of the tail that does not go as 1/R

A third branch into the summing diode was added, set by a MOS-only element: a second beta multiplier whose
resistor is an nfet in triode (W 2 um, L 20 um, gate on vdd_bias), with its own start-up, a copy of the
core's. Its current follows the fets and the supply, not the sheet. Its output fingers were set to 4, 12 and
36 over its mirror's 4, with the tail M5 cut to 10, 6 and 3 fingers, for shares of about 30%, 56% and 79% of
the sum at tt 27 C. Each was run on the schematic at the 45 points (five process corners, -40, 27 and 125 C,
the resistor typical, low and high, 1.8 V).

Run: `python3 tests/cases/crossing_tail.py --variants mos --jobs 3` at b33cd18, 2026-12-26; the 1.62 V
corners by a one-off run of the same netlists (ff 125 C and ss -40 C).

| MOS-only share | 45 points (uA) | ratio | band about the centre | 15 typical points: ratio |
|---|---|---|---|---|
| none (present) | 18.56 to 34.29 | 1.848 | +/-29.8% | 1.338 |
| about 30% | 21.01 to 37.68 | 1.794 | +/-28.4% | 1.439 |
| about 56% | 20.79 to 35.74 | 1.719 | +/-26.5% | 1.503 |
| about 79% | 22.50 to 36.85 | 1.638 | +/-24.2% about 29.67 uA | 1.544 |

At a share of about 79% the 45 points fit +/-24.2% about 29.67 uA, and +/-24.9% with the two 1.62 V corners
(the branch's current falls from 33.97 to 29.24 uA at ss -40 C as the supply drops to 1.62 V). Against the
specification's 27.4 uA it reads -17.9% to +34.5%, so the tail mirror would need a new ratio and the nominal a
new value. The probe was not built into ota5t. The band is held by under one point, with nothing left for
extraction; the triode's L of 20 um lies outside the tables' L grid, so the sizing cannot predict or size
it; nine devices are added, one of them a 36-finger lvt output; and the start-up, the mismatch and the card's
temperature coefficient were not run. The row stays unmet on the built design.
