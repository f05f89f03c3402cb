# Sizing: what `tensyn size` does, and how fast

`tensyn size spec.toml` follows "A CAD Tool for the Optimal Synthesis of Input Stage Differential Amplifier",
chapter 6, section 6.2, on the gm/ID tables instead of square-law models. It predicts at the benches' operating
point (vout held at vcm).

## 1. The procedure

At one pair of lengths (Li, Ll) and one gm/ID of the load:

1. Constant-power line: the tail current is frozen at the power limit, I = (P - P_bias) / VDD. Wi is stepped
   in fours of 2 um fingers, and every point is solved at its own operating point.
2. Point A: the narrowest Wi whose Ad (eq. 6.3, read on the stage's network) meets the gain.
3. Right for UGB: eq. 6.1 into the output node, with CL, the drain junctions and gate-drain capacitances of M2
   and M4 (they grow with Wi) and the mirror's pole.
4. Right for noise: gmi must reach the positive root of eq. 6.9 on the budget that the pair's and load's flicker
   and the tail and bias path leave (IRN^2 - F_in - tail). It is refused as "flicker floor" where flicker alone
   fills the budget.
5. Every device must be in saturation at vcm (VDS >= VDsat + 50 mV).

Li and Ll go from the shortest grid L, and the load sits at gm/ID 8 /V. Where all 66 (Li, Ll) pairs refuse, the
load is tried at 6, 12, 4 and 16 /V in turn, so a refusal has tried 330 combinations. The first combination
that meets everything is the design.

**Margin.** The targets are the specification's figures with a margin: Ad and UGB raised, noise lowered. The
margin is what `[margins]` in the specification gives, and 3% (`--margin`, 0 allowed) for a figure it leaves
out. Where the full margin is refused, the specification's own figures are tried. If they are met, the design
is sized at the largest share of the margin that the tables reach (five halvings), and `tensyn size` prints
both. For example, Ad 0.5% under the best that the tables reach at a power is sized at a margin of 0.469% of
the 3% (`tests/test_margin.py`). The record's `[margins]` holds the margins aimed at, those sized and those
held by the prediction.

**Refusal.** A specification is refused only at its own figures. The refusal names the step that got furthest
(gain, UGB, flicker floor, noise, saturation). A refusal is named flicker floor only where every combination
that passed the gain and UGB steps stopped at the floor: a noise refusal has passed it. It gives the best figure
of that step over every combination and width tried where the earlier steps hold, with the design that reaches
it (5 nV/rtHz at 10 kHz and 50 uW: flicker at best 6.72 nV/rtHz at Li = Ll = 4 um, `tests/test_stage.py`). A
gain or UGB refusal is first checked against the loaded Ad*UGB bound (section 6.5) and is named "bound" when the
specification lies past it. `tensyn size` and `tensyn verify` then search for the least power that meets the
specification's own figures, up to ten times the given power in six halvings on a log scale (within 3.7%).

## 2. The noise model

The sizing predicted the input noise 1.2 to 3.0% low in every sized row of the grid at the review (design
review R13). The causes were found by splitting the simulated noise by device (ngspice's noise contributions:
each device's channel thermal noise, its flicker, and the rest, which is the drain, source and body
resistances and gate currents) and comparing each term with the model's. The script is `python3
tests/cases/noise_split.py --rows 18,22,34` (deck `tests/cases/stage_noise_split.sp`, the grid's fixture). It
referred every term to the input at 10 MHz.

The noise sub-grid of the tables was taken at VDS 0.9 V and VSB 0 only, at seven VGS points from vth - 0.15 V.
The pair runs at VSB = VS (0.2 to 0.45 V) and VDS 0.45 to 0.7 V. There a single nfet_01v8 (L 0.25 um) read its
drain noise 3 to 6% above the fit at the same gm/ID and current, and linear reading between the seven points
added 2 to 3%. The correction is in the tables and the stage:

- The sub-grid is swept over VDS 0.3, 0.6, 0.9 and 1.2 V and VSB 0, 0.2 and 0.4 V, at 15 VGS points from
  vth - 0.4 V to vth + 0.5 V (table format 3, doc/tables.md). It now reaches the gm/ID of the DC tables for
  the nfet (26.44 against 26.57 /V at L 0.5 um, VDS 0.9 V, VSB 0, where it stopped at 24.06 before).
- Each device's fit is read at its own VDS and VSB (bilinear between sub-grid biases): M1 and M2 apart, M3 at
  its VSG, M4 at VDD - vcm, the tail at VS, the bias diode at its VGS.

The split at c87d4a7 (before the correction; the split function was added to a copy for this run, uncommitted)
and at 34aaeb8 (after) is given in the following table; the run after was repeated at c528e67, 2026-12-26 (12 s),
with the same figures. Rows 22 and 34 of the grid are the same designs in both runs. Row 18 is sized at Li 0.15 um, Ll 0.18 um, Wi 24 um before and at Ll 0.15 um, Wi 192 um after, because
the wider sub-grid admits the pair in weak inversion. Errors are model against ngspice, input-referred.

| term | row 18 before | row 18 after | row 22 before | row 22 after | row 34 before | row 34 after |
|---|---|---|---|---|---|---|
| M1 thermal | -6.5% | -1.7% | -1.9% | -1.6% | -5.8% | -2.2% |
| M2 thermal | +1.9% | +2.2% | +0.6% | +0.6% | +1.3% | +2.4% |
| M1 flicker | -13.9% | -0.0% | -3.9% | -1.6% | -12.5% | -1.4% |
| M2 flicker | +8.6% | -0.6% | +0.8% | -0.5% | +7.4% | -2.6% |
| M3 thermal | +3.4% | +5.9% | +0.1% | +0.8% | +2.0% | +2.4% |
| M4 thermal | +1.7% | +4.2% | +0.2% | +0.8% | +0.8% | +2.0% |
| tail M5, thermal | -43% | -29% | -61% | -62% | -43% | -44% |
| bias diode M6, thermal | -46% | -29% | -63% | -63% | -48% | -47% |
| total | -1.96% | -1.48% | -0.56% | -0.37% | -1.65% | -1.15% |

The pair's terms now lie within 2.6% each. The sum of M1's and M2's thermal terms is within 0.5% at all three
rows; the network puts M1's share 2% low and M2's 2% high, through the mirror's phase at 10 MHz. Each row's
terms add up to its total, in the model to 1e-9 and in ngspice to 0.5% (`tests/test_noise_split.py`).

What is left is the tail path. The noise of the tail M5 and of its bias diode reaches the output through the
mirror's phase at 10 MHz, and the model reads it 29 to 63% low. It is 10% of the input noise power at row 18
(a one-finger diode mirrored into 20 tail fingers) and under 1% at rows 22 and 34. This is listed
(`tensyn:noise_tail_path`). The pending list also holds the review's case of 121.37 uW, which is still refused
at 8.26 nV/rtHz against 8.17 (`tensyn:review_case_121uw`). In the grid's fixture, with the tail mirror and its
one-finger diode, the review's design (Li 0.5 um, Wi 512 um, Ll 1 um, 4 load fingers) reads 8.35 nV/rtHz in
ngspice. The two best designs of the sizing's search there read 8.235 and 8.251. The review's 8.10 was taken
with an ideal tail. The refusal of the review of 570922b (56.7 uW, Ad 10.3, UGB 1.17 MHz,
12.02 nV/rtHz) is now sized at a margin of 1.03%; `tensyn verify` on it at 72e2fcf read 11.97 nV/rtHz
predicted and 11.85 simulated, which meets.

## 3. The default margin

The margin covers the prediction's error on the figure that binds. On the grid of 40 at 79661f5 (doc/grid40.md;
its sized rows read the same as at 997b769) the 22 sized designs read Ad -1.3% to +0.2% against simulation, UGB
-4.7% to +0.3% and noise -1.5% to -0.2% (predicted against simulated: a positive error on Ad or UGB and a
negative one on noise are on the unsafe side). On the twenty drawn specifications at 79661f5 (doc/draw20.md) the
15 sized designs read Ad -0.6% to +1.4%, UGB -7.5% to +0.2% and noise -1.2% to +1.0%. The largest errors on the
unsafe side are the noise's 1.5% at grid row 18, where the tail path is 10% of the noise, and Ad's 1.4% at row
20 of the draw. A margin of 3% covers both with 1.5% to spare, and every sized design of both runs met its
specification in simulation (22 of 22 and 15 of 15). The 3% was set from the errors measured at the review
(design review R13: noise up to 3.0% low, Ad up to 1.1% high), before the correction of section 2, and these two
runs checked it.

## 4. The benchmark

The thesis sized 2400 designs over its own ranges (section 6.3: 100 to 1000 uW, Ad 10 to 1000, UGB 1 to
1000 MHz, noise 1 to 20 nV/rtHz). This benchmark sizes 2400 specifications drawn over use case 1's ranges:
power_uw log-uniform 50 to 500, ad uniform 10 to 60, ugb_mhz log-uniform 1 to 100, noise_nv log-uniform 5
to 20, cl_pf 0.5, and every other field at its default (vcm 0.95 V, noise at 10 MHz, tt 27 C, no bias). It uses
full-power mode, the thesis's. The tt 27 C table set is loaded, its device tables read, once a process before
the clock starts. Only `stage.size` is timed (time.perf_counter); the least-power search of a refusal is not
run.

Run E is `python3 tests/cases/sizing_benchmark.py --count 2400 --seed 20261225` in a clean clone at 613b7b7 on
2026-12-25, one process (no margin then; the load at gm/ID 8 only). Run F is the same command with `--jobs 4` in
a clean clone at 34aaeb8 on 2026-12-26, four worker processes on the 8-core machine while other runs used the
rest (so a specification's time is an upper figure). Run G is the same command with `--jobs 4` in a git worktree
at 88b030d on 2026-12-26, on the tables that `make tables-all` built at 37df267, with the other four cores idle
but for the first three minutes. Between runs F and G the sizing changed in what it keeps between its retries
(at most one current's solutions, the reference sized once a process), in skipping retries that no margin moves,
and in how a refusal is named: a noise refusal ranks past a flicker floor, which it has passed, so run G names a
refusal flicker floor only where every combination that passed the gain and UGB steps stopped at the floor. Run
F named it after the first of the two in the order tried. After 88b030d the sizing's code changed in a
docstring and the wrapping of a message (4b73e14), and at 7976618 in the reference's supply current, which now
counts the start-up's sense branch. The benchmark's specifications, like the grid's and the noise split's,
carry no reference (no nominal currents), so none of the runs in this document goes through that code, and
their figures still hold; the grid of 40 and the draw of twenty, rerun at e1339ec and 16054fd, read the same
figures as before. At b33cd18 the sizing gained an offset step, which runs only where a specification gives
`offset_mv`, and, in robust mode with a reference, the crossings and the drawn capacitance; the refusals'
ranking also took the offset step between saturation and area. None of these specifications gives `offset_mv`,
a reference or `--corners`, so their runs take the same path as before (the grid of 40 is run again in every
`bash .ci/run`). The results are given in the following table.

| figure | run E | run F | run G |
|---|---|---|---|
| commit | 613b7b7 | 34aaeb8 | 88b030d |
| processes | 1 | 4 | 4 |
| margin aimed | none | 3% | 3% |
| loads tried before a refusal | gm/ID 8 | gm/ID 8, 6, 12, 4, 16 | gm/ID 8, 6, 12, 4, 16 |
| specifications | 2400 | 2400 | 2400 |
| seconds_tables_load (before the clock, a process) | 0.369 | 0.602 | 0.509 |
| seconds_wall | 2046 | 2413 | 1357 |
| seconds_total (sum of stage.size) | 2045.65 | 9621.82 | 5407.63 |
| seconds_per_spec (mean) | 0.8524 | 4.0091 | 2.2532 |
| seconds_per_spec_median | 0.5620 | 1.0564 | 0.6025 |
| seconds_per_spec_max | 4.1824 | 24.5117 (specification 16, refused on noise) | 11.5955 (specification 799, sized) |
| median seconds, feasible / refused | 0.510 / 1.756 | 0.910 / 11.18 | 0.521 / 6.45 |
| feasible | 1729 | 1750 | 1750 |
| feasible at the full margin / part of it / none | | 1711 / 38 / 1 | 1711 / 38 / 1 |
| refused_share | 0.2796 | 0.2708 | 0.2708 |
| refused_noise | 532 | 560 | 649 |
| refused_flicker_floor | 138 | 89 | 0 |
| refused_ugb | 1 | 1 | 1 |
| errors (exceptions other than a refusal) | 0 | 0 | 0 |

No specification was refused for gain, saturation, tables or the Ad*UGB bound in any run. From run E to run F
flicker-floor refusals fell from 138 to 89 and noise refusals rose from 532 to 560, and 21 more specifications
are sized. With the sub-grid down to vth - 0.4 V the pair reaches weak inversion, where its flicker at the same
current is lower. Run G sizes as many at the full margin, at part of it and at none as run F, with the load at
gm/ID 6 in 42 designs as in run F (the others at 8); its 649 noise refusals are as many as run F's 560 and 89
together. Every refusal of the benchmark has some combination that passed the flicker floor. Runs E and F were
not compared row by row with G (their files are not kept). The median feasible specification took 0.91 s in run
F and 0.52 s in run G, against 0.51 s in run E; a refused one 11.2 s and 6.5 s, against 1.8 s: it tries 330
combinations instead of 66, at the margin and again at the specification's own figures. What of the drop from F
to G is the kept solutions and the skipped retries, and what is the less shared machine, was not timed apart.

**Budget.** The plan's budget is under 4 ms a specification and 2,400 specifications under 10 s on one core.
Both are missed: 2.25 s a specification in run G (four processes), 4.0 s in run F (four processes on a shared
machine), against 0.85 s in run E.

## 5. What the runs show besides the time

In run E, 265 of the 1729 feasible designs predicted their noise above the specification's limit, by up to
1.32%: the noise step holds eq. 6.9's root on eq. 6.2's thermal noise (the thesis's, so that the one copy of
the equations drives the design), and the rest of the network's noise is not in that budget. The step is kept
and listed (`tensyn:noise_step_network`; `tests/test_stage.py` keeps specification 1230 of run E as an
expected failure at `--margin 0`): a check on the network's noise in the step would hold the design against a
patched eq. 6.2 as well and lose that fault's catch. In runs F and G the full margin of 3% takes the overshoot in: 13
of the 1750 designs predict their noise above the limit, by 0.02 to 0.43%, and each of them is sized at a
share of the margin under 0.6% (`build/bench/sizing_88b030d.csv` of run G, columns pred_noise_nv and margin). Robust mode (`--corners
all`, ota5t) holds the noise row with the network's figure.

## 6. What was not run

- Robust mode (`--corners all`), `--least-power`, other corners and temperatures, specifications with their
  bias (tail_nominal_ua, spare_nominal_ua) and area limits are not in the benchmark.
- No design of the benchmark was simulated. That is the job of `tensyn verify` (the grid of 40 and the
  twenty drawn specifications).
- The times are wall-clock times on a machine that was shared. They were not repeated.
