# Sizing: what `tensyn size` does, and how fast

`tensyn size spec.toml` follows "A CAD Tool for the Optimal Synthesis of Input Stage Differential Amplifier",
chapter 6, section 6.2, on the gm/ID tables instead of square-law models. It predicts at the benches' operating
point (vout held at vcm). At one pair of lengths (Li, Ll):

1. Constant-power line: the tail current is frozen at the power limit, I = (P - P_bias) / VDD. Wi is stepped
   in fours of 2 um fingers, and every point is solved at its own operating point.
2. Point A: the narrowest Wi whose Ad (eq. 6.3, read on the stage's network) meets the gain.
3. Right for UGB: eq. 6.1 into the output node, with CL, the drain junctions and gate-drain capacitances of M2
   and M4 (they grow with Wi) and the mirror's pole.
4. Right for noise: gmi must reach the positive root of eq. 6.9 on the budget that the pair's and load's flicker
   and the tail and bias path leave (IRN^2 - F_in - tail). It is refused as "flicker floor" where flicker alone
   fills the budget.
5. Every device must be in saturation at vcm (VDS >= VDsat + 50 mV). Li and Ll go from the shortest grid L, and
   all 66 (Li, Ll) pairs are tried before a refusal. The refusal names the constraint that got furthest. A gain
   or UGB refusal is first checked against the loaded Ad*UGB bound (section 6.5) and is named "bound" when the
   specification lies past it.

## The benchmark

The thesis sized 2400 designs over its own ranges (section 6.3: 100 to 1000 uW, Ad 10 to 1000, UGB 1 to
1000 MHz, noise 1 to 20 nV/rtHz). This benchmark sizes 2400 specifications drawn over use case 1's ranges:
power_uw log-uniform 50 to 500, ad uniform 10 to 60, ugb_mhz log-uniform 1 to 100, noise_nv log-uniform 5
to 20, cl_pf 0.5, and every other field at its default (vcm 0.95 V, noise at 10 MHz, tt 27 C, no bias, no
margins). It uses full-power mode, the thesis's. The tt 27 C table set is loaded, its device tables read, once
before the clock starts. Only `stage.size` is timed (time.perf_counter), one specification at a time, in one
process.

The runs named here are `python3 tests/cases/sizing_benchmark.py --count 2400 --seed 20261225 --out
build/bench/sizing_<commit>.csv` in clean clones at 613b7b7 (run E) and 6073dfe (run D), on a machine with 8
cores (`nproc`), one core each, on 2026-12-25. Between the two commits tensyn/ changed only for the sizing's
plot (the sizing hands its reference to it) and in compare.py, and the two CSV files are equal row by row in
result, predicted figures, Li, Ll and Wi. Each ran while `bash .ci/run` used the other cores (load average 3 to
5), so the times are upper figures. The results are given in the following table.

| figure | run E | run D |
|---|---|---|
| started (UTC) | 22:27:59 | 21:46:15 |
| commit | 613b7b7 | 6073dfe |
| specifications | 2400 | 2400 |
| seconds_tables_load (before the clock) | 0.369 | 0.836 |
| seconds_total (sum of stage.size) | 2045.65 | 2013.43 |
| seconds_per_spec (mean) | 0.8524 | 0.8389 |
| seconds_per_spec_median | 0.5620 | 0.5512 |
| seconds_per_spec_max | 4.1824 (specification 1250) | 9.3896 (the first, which read the junction cards in ngspice) |
| median seconds, feasible / refused (noise) | 0.510 / 1.756 | 0.502 / 1.716 |
| feasible | 1729 | 1729 |
| refused_share | 0.2796 | 0.2796 |
| refused_noise | 532 | 532 |
| refused_flicker_floor | 138 | 138 |
| refused_ugb | 1 | 1 |
| errors (exceptions other than a refusal) | 0 (exit 0) | 0 (exit 0) |

No specification was refused for gain, saturation, tables or the Ad*UGB bound. The one UGB refusal is
specification 1250: 50.2 uW, Ad 14.7, UGB 94.1 MHz, 17.7 nV/rtHz. The counts are those of the earlier run at
91a9c35 (1729 feasible, 532 noise and 138 flicker-floor refusals). The earlier runs at 718f2bc and 91a9c35 were
taken with uncommitted changes, and their CSV files are not kept, so no design-by-design comparison with them
was made.

**Budget.** The plan's budget is under 4 ms a specification and 2,400 specifications under 10 s on one core.
Both are missed. The mean is 0.85 s a specification, about 210 times the budget. The 2,400 took 2046 s
(34 min) of sizing, about 200 times the 10 s. Refused specifications cost about three times as much as feasible
ones (median 1.8 s against 0.5 s), because they try all 66 length pairs.

## What the run shows besides the time

In 265 of the 1729 feasible designs, the predicted noise lies above the specification's limit (265 in the
run at 91a9c35 too). The largest overshoot is 1.32%. `tensyn size` writes such a design as met. The worst case
is specification 1230: power_uw 490.627, ad 10.5979, ugb_mhz 11.5769, noise_nv 5.19214, cl_pf 0.5, sized at
Li 0.15 um, Ll 0.5 um, Wi 264 um with noise_nv = 5.261 predicted, as `python3 -m tensyn size` printed at
91a9c35 and 4039f0f. Eq. 6.9's
root is met on the budget that flicker and the tail path leave, but the rest of the stage's network noise
(other_v2, about 2e-18 V^2/Hz here) is not in that budget. No final check compares the predicted IRN with the
target. Ad and UGB never fell under their limits.

This is kept and listed (`tensyn:noise_step_network` in the pending list; `tests/test_stage.py` holds the case
above as an expected failure): the noise step trusts eq. 6.2, the thesis's, so that the one copy of the
equations drives the design; a check on the network's noise in the step would hold the design against a
patched eq. 6.2 as well and lose that fault's catch. `tensyn size` prints a note when it writes such a design,
and robust mode (`--corners all`, ota5t) holds the noise row with the network's figure.

## What was not run

- Robust mode (`--corners all`), `--least-power`, other corners and temperatures, specifications with their
  bias (tail_nominal_ua, spare_nominal_ua), area limits and margins are not in the benchmark.
- No sized design was simulated here. That is the grid of 40's job (`tensyn verify`).
- The times are wall-clock times on a machine that was shared, with one process a run. They were not repeated.
