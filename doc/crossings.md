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

The configuration declares 18 corners, each at its own temperature. The resistor's corner swaps the kit's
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
| tt_27_1v62, tt_27_1v98 | tt | 27 | 1.62, 1.98 | typical |

The rows are those of the binding table that the crossings can move, held to the same limits: Ad at least
30 V/V, UGB at least 30 MHz, the tail and each spare within +/-25% of their nominals, and both loops of the
reference within the bands of `signoff/ota5t.toml`. The start-up time is a stretch row, as in the binding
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

The robust sizing now holds Ad and UGB at every crossing that the tables can predict, beside the 15 points of
the binding table, and counts the capacitance that the floorplan will draw on the stage's nets (its tracks and
its device cells, `tensyn/layout/wiring.py`). `make size` at b33cd18 wrote Li 0.5 um, Wi 80 um, Ll 1 um with 4
load fingers and a tail of 13 fingers (25.81 uA at tt 27 C, `tail_nominal_ua` 27.4), 73.89 uW predicted and
73.73 uW measured at tt 27 C, 2619.8 um^2. The sizing cannot predict two crossings: ss -40 C at 1.62 V, where
the VGS/R follower M14 is left under 50 mV of VDS (the tables start at 50 mV), and tt 27 C at 1.98 V, past the
tables' 1.8 V axis. Both are simulated by the sign-off below and meet their rows.

The following table gives every corner of `signoff run signoff/ota5t_crossings.toml -j 3` at b33cd18
(2026-12-26, extracted, 1588 s for the rows with other runs on the machine). The tail reads against 27.4 uA,
each spare against 2.2 uA, and each loop is the one figure a corner that signoff reports for the bench's three
copies.

| corner | Ad | UGB (MHz) | UGB predicted | tail (%) | spare (%) | core (mV) | VGS/R (mV) | t_us |
|---|---|---|---|---|---|---|---|---|
| ss_m40_rhigh | 120.19 | 76.58 | 75.22 | -12.11 | -9.97 | 50.86 | 629.5 | 0.508 |
| ss_m40_rlow | 119.76 | 99.72 | 97.98 | +20.59 | +23.28 | 52.09 | 641.7 | 0.466 |
| ff_125_rhigh | 92.73 | 46.08 | 45.49 | -28.09 | -28.47 | 76.84 | 450.6 | 0.109 |
| ff_125_rlow | 92.82 | 61.98 | 61.09 | +0.00 | -0.58 | 78.67 | 469.9 | 0.103 |
| ff_125_1v62 | 87.71 | 51.40 | 50.75 | -17.19 | -17.64 | 76.03 | 458.6 | 0.111 |
| ss_m40_1v62 | 110.12 | 77.07 | not predicted | -0.43 | +1.96 | 49.54 | 628.9 | 1.257 |
| sf_m40_rhigh | 115.95 | 73.50 | 72.42 | -17.75 | -16.24 | 50.79 | 579.0 | 0.431 |
| sf_m40_rlow | 115.37 | 95.79 | 94.25 | +13.09 | +14.83 | 51.98 | 591.5 | 0.384 |
| sf_125_rhigh | 93.33 | 43.89 | 43.29 | -31.79 | -32.24 | 73.98 | 435.5 | 0.182 |
| sf_125_rlow | 93.47 | 59.23 | 58.36 | -4.67 | -5.36 | 75.99 | 455.1 | 0.154 |
| fs_m40_rhigh | 118.67 | 78.77 | 77.33 | -9.69 | -7.25 | 52.60 | 642.6 | 0.251 |
| fs_m40_rlow | 118.26 | 102.60 | 100.64 | +23.60 | +26.75 | 53.78 | 654.2 | 0.227 |
| fs_125_rhigh | 96.97 | 49.72 | 48.99 | -20.16 | -20.23 | 78.64 | 505.7 | 0.106 |
| fs_125_rlow | 96.93 | 66.30 | 65.24 | +10.27 | +10.19 | 80.35 | 524.7 | 0.102 |
| sf_125_rhigh_1v62 | 87.56 | 41.80 | 41.33 | -32.64 | -33.06 | 72.28 | 434.8 | 0.207 |
| ff_125_rlow_1v62 | 87.26 | 59.95 | 59.13 | -1.11 | -1.66 | 77.11 | 468.8 | 0.108 |
| tt_27_1v62 | 103.22 | 67.48 | 66.29 | -7.09 | -6.31 | 59.20 | 558.9 | 0.254 |
| tt_27_1v98 | 113.20 | 72.70 | not predicted | -4.74 | -4.02 | 62.50 | 561.5 | 0.154 |

Ad, UGB, both loops and the start-up meet at every crossing. The least UGB is 41.80 MHz at sf 125 C with the
resistor high at 1.62 V, where the record predicts 41.33 MHz (1.1% low). The predictions of the record's
`[crossings]` table lie 1.1% to 1.9% under the extracted figures, and at tt 27 C the record's 70.28 MHz lies
1.5% under the extracted 71.37 MHz (`signoff run signoff/ota5t.toml -j 5` at b33cd18); `tests/test_extracted_ugb.py`
holds them within 3%. Without the drawn capacitance the schematic reads 77.49 MHz at tt 27 C, and 71.85 MHz
with it (`tests/test_stage.py`).

In `bash .ci/run` at b2699b4 the same configuration read the same figures and `SIGNOFF OPEN`, with the misses
below listed in `signoff/pending` (1082 s for the rows, beside the other checks of CI).

The tail misses at three crossings and each spare at four: the resistor high at ff and sf 125 C, and the
resistor low at fs -40 C for the spares. These rows stay listed in `signoff/pending` (section 4).

## 4. The tail at the resistor's sheet corners

Every current of the reference goes as 1/R, and the core's nearly as 1/R^2. The sheet alone moves the tail
from 25.81 uA to 22.25 uA (high) and 30.68 uA (low) at tt 27 C, a ratio of 1.38 (`python
tests/cases/sheet_corners.py` at b33cd18), while the fets and the temperature move it by -20.4% to +4.4% of
the nominal at the 15 points (`signoff run signoff/ota5t.toml -j 5` at b33cd18), a ratio of 1.31. The union
spans 18.5 to 33.9 uA across the crossings above, a ratio of 1.83, where +/-25% of any nominal holds a ratio
of 1.67. For the union to fit, the spread over the fets and the temperature would have to fall under
1.67 / 1.38 = 1.21.

Three attempts were made, each on the schematic at 45 points (five process corners, -40, 27 and 125 C, the
resistor typical, low and high, 1.8 V) with `tests/cases/crossing_tail.py` at b33cd18 (2320 s). Their records
are the tail row's `out_of_reach` in `signoff/ota5t_crossings.limits.toml` (`doc/crossing_tail/`). The
following table summarises them.

| attempt | idea | 45 points (uA) | band about the centre |
|---|---|---|---|
| present design | | 18.56 to 34.29 | +/-29.8% |
| 1 | the core's share re-tied for the flattest sum (0.15 of five tried) | 18.52 to 32.93 | +/-28.0% |
| 2 | a share of R1 and R2 in n+ diffusion, the kind whose sheet moves least | 18.01 to 35.50 (0.50) | +/-32.7% |
| 3 | a third branch set by a triode-nfet beta multiplier, about 79% of the sum | 22.50 to 36.85 | +/-24.2% about 29.67 uA |

No resistor kind of the kit moves against res_xhigh_po in the resistor corners, so attempt 2 cannot cancel the
sheet, and the diffusion's own temperature coefficient makes the sum steeper. Attempt 3 fits the band on the
schematic by under one point, about a nominal of 29.67 uA rather than 27.4, and at the cost of nine devices,
one of them a triode at L 20 um that lies outside the tables' L grid, so the tool could neither size nor
predict it. Its start-up, mismatch and card temperature coefficient were not run, and it leaves nothing for
extraction, so it was not built into ota5t. The tail and spare rows at the resistor corners stay listed in
`signoff/pending` with the built design's figures (-32.64% to +23.60% for the tail, extracted).
