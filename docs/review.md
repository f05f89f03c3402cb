# Review table

Each finding of the plan's design review (one round, DR1 to DR15), of the second review of the plan
(cases S1, S2, written up in "Second review of the plan: cases that held") and of the review of the first
landing (R1 to R10, "Design review of the plan", later findings), the test or run that covers it, and its state.
"Covered" means the named test or run exists and passes in `bash .ci/run`; "open" names the step of the plan
that will cover it and the row of `signoff/pending` that holds it meanwhile.

| id | finding (short) | test or run | state |
|---|---|---|---|
| DR1 | ac/noise fixture must be open loop: 1 TH vout-vinn plus 1 F vinn-vcm; guard vinn_rel_db | `benches/ac.sp`, `benches/noise.sp`; project `[[spec]]` row `fixture_guard` (ac.vinn_rel_db <= -100 dB, every corner, extracted) in `signoff/ota5t.toml`; `tests/test_crosscheck.py::test_ac_against_balun_fixture` (balun with a DC servo search, within 2%) | covered (step 1; the guard as a spec row since R2) |
| DR2 | flicker must come off the noise budget, refuse below the flicker floor, flicker fitted | `tensyn/thesis.py` (eq. 6.9 on IRN^2 - F_in, FlickerFloor); `tests/test_thesis.py` (thermal- and flicker-dominant hand cases, the floor); fault `flicker_sign` caught by `test_flicker_budget_dominant`; `tests/test_stage.py::test_flicker_floor` (a specification refused below the floor, with its figure); flicker fitted from four frequencies in the tables, read at each device's own current (`tables.noise_fit`) | covered (step 3) |
| DR3 | a dead reference must not pass: bias read at the end of a ramp, startup voided unless running, fault startup_removed | `benches/bias.sp` reads at the end of a ramp transient and of a release from zero current; `benches/startup.sp` prints `t_us` only when the final tail is within 25% of nominal (stretch row `startup`); faults `startup_removed_core` and `startup_removed_vgsr` fail their loops' rows (`core_loop`, `vgsr_loop`) | covered (step 4; signoff's faults check) |
| DR4 | res_xhigh_po in the tables, unswept widths refused | `res_xhigh_po.npz` in every set with the card's tc1/tc2 read from the model file (`tests/test_res_card.py`); `tensyn bias` predicts the tail at 15 points from the tables; `tests/test_bias.py` holds the prediction against the schematic at all 15 points (sum within 3%, worst -1.7% at sf -40 C) and the card case at tt 125 C | covered (step 4) |
| DR5 | grid can pass by refusing; bound in SI | `tensyn/thesis.py` eq. 6.12 in SI and the printed 6.13, 6.31 to 6.34 tested on the thesis's numbers (`tests/test_thesis.py`: the printed form with W in metres reads 1e6 low); `tensyn bound` and the sizing's refusal past the bound (`tests/test_bound.py`, `tests/test_stage.py::test_past_the_bound_names_the_bound`); `tensyn verify tests/cases/grid40.csv` prints n_feasible, n_refused_confirmed, n_refused_unconfirmed and counts an unconfirmed refusal as a miss (`tests/test_verify.py`); `make test` runs it | covered (step 3; `docs/grid40.md`) |
| DR6 | one ngspice process per set, not per sweep | one process per (corner, temperature, device) looping L and VSB (`tensyn/sweep.py`); timed in the gm/ID tables' notes: one set 36 s against 4.2 to 4.9 s of kit loading, all 15 in 5 min 14 s with 2 jobs | covered (step 2) |
| DR7 | CI budget in 2-core minutes | CI time in each closing note | covered for step 1 by the closing note's CI time |
| DR8 | least-power sizing, so the halved tail breaks UGB | `tensyn size --least-power --corners all` writes ota5t with the reference (`designs/ota5t/README.md`: least-power tail 14.97 uA, halved-tail UGB predicted 18.1 MHz at sf 125 C); fault `tail_mirror_halved_ugb` caught on the tool-sized design (16.7 MHz extracted, sf 125 C) | covered (step 4) |
| DR9 | least-area search memory | `tensyn area`: pair and load jointly over the L grid and 30 gm/ID values each, tail alone, one power at a time; peak resident memory 243 MB for one power (`tests/test_area.py`), 230 MB for the 12-power curve (`docs/area.md`) | covered (step 5) |
| DR10 | float32 tables, build under 500 MB | float32 npz rounded to 14 mantissa bits, raw files deleted once read; `du -sh build/tables` = 262 MB for all 15 sets (the gm/ID tables' notes) | covered (step 2) |
| DR11 | VSB grid and log(ID) interpolation | VSB grid 0, 0.05, 0.1, 0.2, 0.3, 0.45, 0.6 V; `tests/test_tables.py`: off-grid VGS and VSB lookups against direct ngspice ops, nfet and pfet, within 2% (largest 0.47%; 5.8% with linear ID) | covered (step 2) |
| DR12 | views built under build/, committed copies compared, no absolute path | `[[rebuilt]]` pairs in `signoff/ota5t.toml`; `tests/test_views.py` (two checkouts give equal files); `.ci/run` fails if `designs/` or `benches/` change | covered (step 1); fault `stale_view` (a record changed without commit-views) must fail the rebuilt check |
| DR13 | tail_nominal_ua from spec.toml, not from the design | `benches/bias.sp` reads `tail_nominal_ua` from `benches/ota5t_params.spice`, written from `designs/ota5t/spec.toml`; faults `tail_mirror_halved_tail`, `reference_resistor_halved`, `startup_removed_core`, `startup_removed_vgsr` patch only `design.toml` (their patches written by `tests/faults/design_patches.py`) | covered (step 4) |
| DR14 | power with NMOS spare sinks, counted at 1.8 V | `benches/power.sp`; `tests/test_crosscheck.py::test_power_against_hand_sum` | covered (step 1) |
| DR15 | junction capacitance of nf fingers from the model card | `tensyn/junction.py`; `tests/test_junction.py`: 10 fingers against ngspice's op, drain and source, within 5% (read 0.01%); nf isolated fingers read over 40% high | covered (step 2) |
| S1 | a second self-biased loop in the compensated reference has its own zero state; start-up watches one | a start-up path each (M19, M20 for the core; M21 for the VGS/R branch), each under 1% of its loop (`tests/test_startup_paths.py`: 0.57% and 0.0014% at worst); the bias bench releases both loops from zero at full supply (`.ic` on the labelled n1, p1, xv, pv, without uic) | covered (step 4) |
| S2 | the grid can confirm a wrong refusal by simulating the widest pair | every grid L tried before a refusal (`tests/test_stage.py::test_longer_l_before_refusing`); `tensyn verify` confirms each refusal by a search over (Li, Ll), the pair's width and the load's width at the full tail for the designs nearest to all three figures by the tables, and simulates the nearest three (`verify.nearest`; `tests/test_verify.py` counts a refusal that simulation contradicts as a miss) | covered (step 3; `docs/grid40.md`) |
| R1 | res_xhigh_po's card tc1/tc2 dropped by ngspice: the simulated resistor is flat in temperature | `tests/test_res_tc.py` (the flat body recorded; the reference with the card's coefficient put back at all 15 points: -19.7% to +21.9%, inside +/-25%) | covered (step 4) |
| R2 | the goal on ac.vinn_rel_db errored in every run | project `[[spec]]` row `fixture_guard` in `signoff/ota5t.toml`; the 'tool:' row dropped | covered: -289.3 dB worst of 5 corners, extracted (`signoff run signoff/ota5t.toml -v`, 2026-12-25) |
| R3 | a deck line that ngspice drops with a warning passed; the console log landed in the working folder and was never read | `tensyn/ngspice.py` (dropped lines, models and model parameters are errors; both logs read from the run folder; no log is an error); `tests/test_ngspice.py` (one bad line among good ones, a dropped model parameter, a missing model, a failed measure reaching the error check, nothing left outside the run folder, no log) | covered |
| R4 | the guard check took the outer frame as the pair's ring | `tensyn/layout/guard_check.py` (the ring's hole holds only the pair's diffusion); `tests/test_guard_check.py` (inner walls removed from the built GDS; a ring that also holds another cell's diffusion, and the same diffusion just outside); fault `guard_ring_inner_walls_removed` | covered |
| R5 | a fault on a stretch row is never caught; one dead spare passed | `benches/bias.sp` prints `spare_a_error_pct`, `spare_b_error_pct` and the worse of the two (`tests/test_bias_bench.py`, unequal values in both orders); binding project rows `spare_a_current`, `spare_b_current`; faults `spare_a_broken`, `spare_b_broken` | covered |
| R6 | robust sizing must judge each row where the limits file does; sized tail within 5% of `tail_nominal_ua` | `stage.judged_points` reads the limits file (`tests/test_limits_rows.py`); robust reruns in `stage.size`; the stop on the tail nominal (`tests/test_stage.py::test_tail_far_from_its_nominal_stops`); halved-tail UGB caught on the tool-sized ota5t | covered (step 3) |
| R7 | a generated design.toml copied by a fault's build would undo the fault | `make size` writes `build/size/design.toml`, `make commit-design` copies; `[[rebuilt]]` pair; the design-record faults caught after the switch (`signoff run`, 2026-12-25) | covered (step 3) |
| R8 | sizing must try every grid L before refusing; the grid's optional columns | every (Li, Ll) of the grid tried before a refusal (`tests/test_stage.py::test_longer_l_before_refusing`, `test_gain_beyond_every_l`); `vcm_v` and `noise_freq_mhz` optional columns of the grid, defaulted and printed (`tests/test_verify.py`) | covered (step 3) |
| R9 | tables must carry the card's tc1/tc2; bias sizes for the worse case | tables (`card_factor`), `tensyn bias` (R2 centres the union of the flat and card spreads; the worse of the two is the sizing's figure) | covered (step 4) |
| R10 | each loop's current printed and held by a binding row, a fault per loop | bias bench prints each loop's drop across its resistor after the ramp and after the release; rows `core_loop`, `vgsr_loop`; faults `startup_removed_core`, `startup_removed_vgsr` | covered (step 4) |
