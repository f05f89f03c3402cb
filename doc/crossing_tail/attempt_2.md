# Tail at the resistor's sheet corners, attempt 2: a resistor of two kinds

A resistor built of two kinds whose sheet corners move in opposite senses would cancel part of the sheet's
spread. The kit's corner files (`parameters_res_nom.spice`, `parameters_res_low.spice` and
`parameters_res_high.spice` of the combined library) move every resistor kind in the same sense: each sheet
rises in the `high` corner and falls in the `low` one. No cancelling pair exists in the kit's corners. The kind
that moves least is the n+ diffusion res_generic_nd (+/-10%), against res_xhigh_po (+/-15%), res_high_po
(-14.8% and +13.8%), res_generic_po (-12.7% and +15.4%), res_generic_pd (+/-15.7%) and res_iso_pw (about
+/-27%).

A share of each of R1 and R2 was moved into series n+ diffusion (1 um wide) and run on the schematic at the 45
points (five process corners, -40, 27 and 125 C, the resistor typical, low and high, 1.8 V). ngspice-45 drops
the kit card's `tref` with a warning, so the probe declares a copy of the card with the same reference
temperature written as `tnom`.

Run: `python3 tests/cases/crossing_tail.py --variants mix --jobs 3` at b33cd18, 2026-12-26.

| share in n+ diffusion | 45 points (uA) | ratio | band | 15 typical points: ratio | squares added |
|---|---|---|---|---|---|
| none (present) | 18.56 to 34.29 | 1.848 | +/-29.8% | 1.338 | 0 |
| 0.25 | 18.24 to 34.84 | 1.910 | +/-31.3% | 1.422 | 704 |
| 0.50 | 18.01 to 35.50 | 1.972 | +/-32.7% | 1.507 | 1409 |

The mix is worse than the present design. The diffusion resistor rises with temperature in simulation
(+0.14 %/K) while the xhigh_po body is flat, and the tail already falls when hot. At the 0.50 share the
ramped copy read 21.42 uA against 23.02 uA for the released copies at tt 27 C with the resistor high. The row
is missed.
