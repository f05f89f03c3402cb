# ota5t at the crossings

## 1. The crossings

The binding table judges ota5t at the five process corners with the resistor typical and the supply at 1.8 V.
The specification also asks for the crossings that its ranges allow: slow and cold, fast and hot at low supply,
and the resistor's sheet corners against the fets' corners. These are judged by a sign-off configuration of
their own, `signoff/ota5t_crossings.toml` with its limits in `signoff/ota5t_crossings.limits.toml`, run by
`make crossings` and in CI. `signoff/ota5t.toml` declares no corner of its own, because a resistor corner there
would make the locked rows judge at the sheet corners, where the tail is 32% low on a clean design, and the
tail, resistor and spare faults would then no longer turn a pass into a fail (`tests/test_crossings_config.py`
fails on a `[[corner]]` in that file).

The configuration declares 20 corners, each at its own temperature. The resistor's corner swaps the kit's
`res_high` or `res_low` parameters into the fets' section (res_xhigh_po's sheet 2300 or 1700 ohm/sq against
2000, its heads +/-12.5%), as signoff builds it.

| corner | fets | temperature (C) | supply (V) | resistor |
|---|---|---|---|---|
| ss_m40_rhigh, ss_m40_rlow | ss | -40 | 1.8 | high, low |
| ff_125_rhigh, ff_125_rlow | ff | 125 | 1.8 | high, low |
| ff_125_1v62, ss_m40_1v62 | ff, ss | 125, -40 | 1.62 | typical |
| sf_m40_rhigh, sf_m40_rlow, sf_125_rhigh, sf_125_rlow | sf | -40, 125 | 1.8 | high, low |
| fs_m40_rhigh, fs_m40_rlow, fs_125_rhigh, fs_125_rlow | fs | -40, 125 | 1.8 | high, low |
| sf_125_rhigh_1v62, ff_125_rlow_1v62 | sf, ff | 125 | 1.62 | high, low |
| tt_125_rhigh, tt_125_rlow | tt | 125 | 1.8 | high, low |
| tt_27_1v62, tt_27_1v98 | tt | 27 | 1.62, 1.98 | typical |

The rows are those of the binding table that the crossings can move, held to the same limits: Ad at least
30 V/V, UGB at least 30 MHz, the input noise at 10 MHz at most 20 nV/rtHz at the four tt corners, the tail and
each spare within +/-25% of their nominals, and both loops of the reference within the bands of
`signoff/ota5t.toml`. The start-up time is a stretch row, as in the binding
table. The startup bench voids a run whose final tail lies more than `tail_band_pct` from its nominal; the
binding corners keep 25%, and the resistor corners widen it to 36% (high) and 50% (low), the band that a tail
at the row's edge reaches once the sheet moves every current as 1/R. The loops' floors stay as they are, so a
dead loop still voids the run.

## 2. The block before the re-size

`signoff run signoff/ota5t_crossings.toml -j 3` on the design of 8bf202c (Li 0.25 um, Wi 120 um, Ll 0.75 um,
tail 8 fingers, 56.07 uW predicted), extracted, read as follows. UGB missed at three corners, as the tail did.

| corner | Ad | UGB (MHz) | tail (%) | spare (%) |
|---|---|---|---|---|
| ff_125_rhigh | 43.41 | 28.69 | -28.07 | -28.47 |
| sf_125_rhigh | 44.54 | 27.40 | -31.75 | -32.24 |
| sf_125_rhigh_1v62 | 42.53 | 26.07 | -32.61 | -33.06 |
| fs_m40_rlow | 55.15 | 67.32 | +23.48 | +26.75 |
| ff_125_1v62 | 42.15 | 32.05 | -17.18 | -17.64 |

## 3. The re-sized block

The robust sizing holds Ad and UGB at every crossing that the tables can predict, and the input noise at the
tt crossings, beside the 15 points of the binding table. It counts the capacitance that the floorplan will
draw on the stage's nets (its tracks and its device cells, `tensyn/layout/wiring.py`). `make size` at dd41488
wrote Li 0.25 um, Wi 200 um, Ll 1 um with 4 load fingers and a tail of 16 fingers (31.79 uA at tt 27 C,
`tail_nominal_ua` 33.7), 84.66 uW predicted and 84.50 uW measured at tt 27 C, 2962.9 um^2. The noise at tt
125 C with the resistor high sets the pair. The sizing cannot predict two crossings: ss -40 C at 1.62 V, where
the VGS/R follower M14 is left under 50 mV of VDS (the tables start at 50 mV), and tt 27 C at 1.98 V, past the
tables' 1.8 V axis. Both are simulated by the sign-off below and meet their rows.

The following table gives every corner of `signoff run signoff/ota5t_crossings.toml -j 3` at dd41488 (extracted,
3374 s for the rows with other runs on the machine). The tail reads against 33.7 uA, each spare against
2.2 uA, and each loop is the least of the bench's three copies. The noise is judged at the four tt corners.

| corner | Ad | UGB (MHz) | UGB predicted | tail (%) | spare (%) | core (mV) | VGS/R (mV) | t_us | noise (nV/rtHz) | noise predicted |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_m40_rhigh | 57.77 | 78.70 | 78.24 | -12.01 | -9.97 | 50.86 | 629.5 | 0.512 | | |
| ss_m40_rlow | 57.52 | 101.56 | 101.29 | +20.75 | +23.28 | 52.09 | 641.7 | 0.470 | | |
| ff_125_rhigh | 44.75 | 47.00 | 46.93 | -27.92 | -28.47 | 76.84 | 450.6 | 0.108 | | |
| ff_125_rlow | 45.28 | 62.61 | 62.46 | +0.25 | -0.58 | 78.67 | 469.9 | 0.103 | | |
| ff_125_1v62 | 43.26 | 51.77 | 51.56 | -17.01 | -17.64 | 76.03 | 458.6 | 0.109 | | |
| ss_m40_1v62 | 51.81 | 75.22 | not predicted | -0.36 | +1.96 | 49.54 | 628.9 | 1.260 | | |
| sf_m40_rhigh | 54.76 | 77.21 | 76.86 | -17.62 | -16.24 | 50.79 | 579.0 | 0.433 | | |
| sf_m40_rlow | 54.43 | 99.43 | 99.27 | +13.28 | +14.83 | 51.98 | 591.5 | 0.386 | | |
| sf_125_rhigh | 45.85 | 45.02 | 44.75 | -31.60 | -32.24 | 73.98 | 435.5 | 0.180 | | |
| sf_125_rlow | 46.31 | 60.14 | 59.77 | -4.40 | -5.36 | 75.99 | 455.1 | 0.153 | | |
| fs_m40_rhigh | 56.31 | 80.68 | 79.90 | -9.65 | -7.25 | 52.60 | 642.6 | 0.249 | | |
| fs_m40_rlow | 56.13 | 104.06 | 103.37 | +23.68 | +26.75 | 53.78 | 654.2 | 0.228 | | |
| fs_125_rhigh | 47.91 | 49.64 | 49.23 | -19.98 | -20.23 | 78.64 | 505.7 | 0.106 | | |
| fs_125_rlow | 48.33 | 65.58 | 65.08 | +10.54 | +10.19 | 80.35 | 524.7 | 0.102 | | |
| sf_125_rhigh_1v62 | 42.70 | 41.26 | 41.07 | -32.47 | -33.06 | 72.28 | 434.8 | 0.207 | | |
| ff_125_rlow_1v62 | 43.23 | 59.84 | 59.41 | -0.89 | -1.66 | 77.11 | 468.8 | 0.109 | | |
| tt_125_rhigh | 46.94 | 47.00 | 46.60 | -26.50 | -26.97 | 75.22 | 470.4 | 0.127 | 19.32 | 18.89 |
| tt_125_rlow | 47.39 | 62.57 | 62.04 | +2.33 | +1.62 | 77.22 | 489.8 | 0.116 | 16.20 | 15.99 |
| tt_27_1v62 | 50.01 | 66.98 | 67.10 | -6.97 | -6.31 | 59.20 | 558.9 | 0.256 | 13.18 | 13.00 |
| tt_27_1v98 | 53.83 | 73.81 | not predicted | -4.57 | -4.02 | 62.50 | 561.5 | 0.151 | 12.57 | not predicted |

Ad, UGB, the noise, both loops and the start-up meet at every crossing. The least UGB is 41.26 MHz at sf 125 C
with the resistor high at 1.62 V, where the record predicts 41.07 MHz. The record's `[crossings]` predictions
of UGB lie from 1.0% under to 0.2% over the extracted figures. The noise reads 19.32 nV/rtHz at tt 125 C with
the resistor high, where the record predicts 18.89 (2.2% low), and 17.78 at tt 125 C with the resistor
typical (`signoff run signoff/ota5t.toml -j 5` at dd41488, 17.47 predicted). `tests/test_extracted_ugb.py` holds
the record's UGB, tail and noise within 3% of these runs.

In `bash .ci/run` at ecd9219 the same configuration (`-j 4`) read the same figures to the table's digits and
`SIGNOFF OPEN`, with the misses below listed in `signoff/pending` (1525 s for the rows, beside the other checks
of CI).

The tail misses at four crossings and each spare at five: the resistor high at ff, sf and tt 125 C, and the
resistor low at fs -40 C for the spares. These rows stay listed in `signoff/pending` (section 4).

## 4. The tail at the resistor's sheet corners

Every current of the reference goes as 1/R, and the core's nearly as 1/R^2. The sheet alone moves the tail
from 31.80 uA to 27.41 uA (high) and 37.80 uA (low) at tt 27 C, a ratio of 1.38 (`python
tests/cases/sheet_corners.py` at dd41488), while the fets and the temperature move it by -20.2% to +4.5% of
the nominal at the 15 points (`signoff run signoff/ota5t.toml -j 5` at dd41488), a ratio of 1.31. The union
spans 22.8 to 41.7 uA across the crossings above, a ratio of 1.83, where +/-25% of any nominal holds a ratio
of 1.67. For the union to fit, the spread over the fets and the temperature would have to fall under
1.67 / 1.38 = 1.21.

Three attempts were made, each on the schematic at 45 points (five process corners, -40, 27 and 125 C, the
resistor typical, low and high, 1.8 V) with `tests/cases/crossing_tail.py` at b33cd18 (2320 s). The
reference of b33cd18 is the present one but for the tail's 13 fingers, so the spreads stand, scaled by 16/13.
Their records are the tail row's `out_of_reach` in `signoff/ota5t_crossings.limits.toml`
(`doc/crossing_tail/`). The following table summarises them.

| attempt | idea | 45 points (uA) | band about the centre |
|---|---|---|---|
| design of b33cd18 | | 18.56 to 34.29 | +/-29.8% |
| 1 | the core's share re-tied for the flattest sum (0.15 of five tried) | 18.52 to 32.93 | +/-28.0% |
| 2 | a share of R1 and R2 in n+ diffusion, the kind whose sheet moves least | 18.01 to 35.50 (0.50) | +/-32.7% |
| 3 | a third branch set by a triode-nfet beta multiplier, about 79% of the sum | 22.50 to 36.85 | +/-24.2% about 29.67 uA |

No resistor kind of the kit moves against res_xhigh_po in the resistor corners, so attempt 2 cannot cancel the
sheet, and the diffusion's own temperature coefficient makes the sum steeper. Attempt 3 fits the band on the
schematic by under one point, about a nominal of 29.67 uA rather than the 27.4 uA of b33cd18, and at the cost
of nine devices, one of them a triode at L 20 um that lies outside the tables' L grid, so the tool could
neither size nor predict it. Its start-up, mismatch and card temperature coefficient were not run, and it leaves nothing for
extraction, so it was not built into ota5t. The tail and spare rows at the resistor corners stay listed in
`signoff/pending` with the built design's figures (-32.47% to +23.68% for the tail, extracted).
