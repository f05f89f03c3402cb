Design review
=============

1. Review table
---------------

The table holds each finding of the plan's design review (DR1 to DR15), of the second review of the plan
(S1 and S2, written up in section 4), and of the later reviews in "Design review of the plan" (R1 to R10 on
the first landing, R11 to R22 on main fd3a2fc). A finding is covered when the named test or run exists and
passes in ``bash .ci/run``; an open finding names the issue that will cover it and its row in
``signoff/pending``. Severity is high where the finding lets a wrong figure or a failing design pass, medium
where a check or a model is weaker than it claims, and low for budgets and bookkeeping.

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 22 30 12

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - DR1
     - ac/noise fixture must be open loop: 1 TH vout-vinn plus 1 F vinn-vcm; guard vinn_rel_db
     - high
     - 1 TH from vout to vinn and 1 F from vinn to the vcm source; the guard figure held by a project row
     - ``benches/ac.sp``, ``benches/noise.sp``; project ``[[spec]]`` row ``fixture_guard`` (ac.vinn_rel_db <= -100 dB, every corner, extracted) in ``signoff/ota5t.toml``; ``tests/test_crosscheck.py::test_ac_against_balun_fixture`` (balun with a DC servo search, within 2%)
     - covered (step 1; the guard as a spec row since R2)
   * - DR2
     - flicker must come off the noise budget, refuse below the flicker floor, flicker fitted
     - high
     - the root taken on IRN^2 - F_in, recomputed as Wi moves; refusal below the flicker floor; flicker fitted from four frequencies
     - ``tensyn/thesis.py`` (eq. 6.9 on IRN^2 - F_in, FlickerFloor); ``tests/test_thesis.py`` (thermal- and flicker-dominant hand cases, the floor); fault ``flicker_sign`` caught by ``test_flicker_budget_dominant``; ``tests/test_stage.py::test_flicker_floor`` (a specification refused below the floor, with its figure); flicker fitted from four frequencies in the tables, read at each device's own current (``tables.noise_fit``)
     - covered (step 3)
   * - DR3
     - a dead reference must not pass: bias read at the end of a ramp, startup voided unless running, fault startup_removed
     - high
     - currents read at the end of a ramp transient; the startup figure voided unless the tail runs; a start-up fault
     - ``benches/bias.sp`` reads at the end of a ramp transient and of a release from zero current; ``benches/startup.sp`` prints ``t_us`` only when the final tail is within 25% of nominal (stretch row ``startup``); faults ``startup_removed_core`` and ``startup_removed_vgsr`` fail their loops' rows (``core_loop``, ``vgsr_loop``)
     - covered (step 4; signoff's faults check)
   * - DR4
     - res_xhigh_po in the tables, unswept widths refused
     - medium
     - res_xhigh_po swept per width in every table set; other widths refused
     - ``res_xhigh_po.npz`` in every set with the card's tc1/tc2 read from the model file (``tests/test_res_card.py``); ``tensyn bias`` predicts the tail at 15 points from the tables; ``tests/test_bias.py`` holds the prediction against the schematic at all 15 points (sum within 3%, worst -1.7% at sf -40 C) and the card case at tt 125 C
     - covered (step 4)
   * - DR5
     - grid can pass by refusing; bound in SI
     - high
     - eq. 6.12 in SI with lambda from the tables; every refusal confirmed by simulation, an unconfirmed one a miss
     - ``tensyn/thesis.py`` eq. 6.12 in SI and the printed 6.13, 6.31 to 6.34 tested on the thesis's numbers (``tests/test_thesis.py``: the printed form with W in metres reads 1e6 low); ``tensyn bound`` and the sizing's refusal past the bound (``tests/test_bound.py``, ``tests/test_stage.py::test_past_the_bound_names_the_bound``); ``tensyn verify tests/cases/grid40.csv`` prints n_feasible, n_refused_confirmed, n_refused_unconfirmed and counts an unconfirmed refusal as a miss (``tests/test_verify.py``); ``make test`` runs it
     - covered (step 3; ``doc/grid40.md``)
   * - DR6
     - one ngspice process per set, not per sweep
     - medium
     - one process per (corner, temperature, device), looping L and VSB inside .control
     - one process per (corner, temperature, device) looping L and VSB (``tensyn/sweep.py``); timed in the gm/ID tables' notes: one set 36 s against 4.2 to 4.9 s of kit loading, all 15 in 5 min 14 s with 2 jobs
     - covered (step 2)
   * - DR7
     - CI budget in 2-core minutes
     - low
     - budgets in 2-core minutes with a CI total row
     - CI time in each closing note
     - covered for step 1 by the closing note's CI time
   * - DR8
     - least-power sizing, so the halved tail breaks UGB
     - high
     - --least-power sizing for the signed-off block, so the tail comes from the noise and UGB rows
     - ``tensyn size --least-power --corners all`` writes ota5t with the reference (``designs/ota5t/README.md``: least-power tail 14.97 uA, halved-tail UGB predicted 18.1 MHz at sf 125 C); fault ``tail_mirror_halved_ugb`` caught on the tool-sized design (16.7 MHz extracted, sf 125 C)
     - covered (step 4)
   * - DR9
     - least-area search memory
     - medium
     - pair and load jointly with at most 30 gm/ID values per L, the tail alone, one power at a time
     - ``tensyn area``: pair and load jointly over the L grid and 30 gm/ID values each, tail alone, one power at a time; peak resident memory 243 MB for one power (``tests/test_area.py``), 230 MB for the 12-power curve (``doc/area.md``)
     - covered (step 5)
   * - DR10
     - float32 tables, build under 500 MB
     - medium
     - float32 npz, raw files deleted once read
     - float32 npz rounded to 14 mantissa bits, raw files deleted once read; ``du -sh build/tables`` = 262 MB for all 15 sets (the gm/ID tables' notes)
     - covered (step 2)
   * - DR11
     - VSB grid and log(ID) interpolation
     - medium
     - VSB grid 0, 0.05, 0.1, 0.2, 0.3, 0.45, 0.6 V; log(ID) and ratios interpolated
     - VSB grid 0, 0.05, 0.1, 0.2, 0.3, 0.45, 0.6 V; ``tests/test_tables.py``: off-grid VGS and VSB lookups against direct ngspice ops, nfet and pfet, within 2% (largest 0.47%; 5.8% with linear ID)
     - covered (step 2)
   * - DR12
     - views built under build/, committed copies compared, no absolute path
     - high
     - views built under build/ and copied by make commit-views; the generator command in place of xschem's path line
     - ``[[rebuilt]]`` pairs in ``signoff/ota5t.toml``; ``tests/test_views.py`` (two checkouts give equal files); ``.ci/run`` fails if ``designs/`` or ``benches/`` change
     - covered (step 1); fault ``stale_view`` (a record changed without commit-views) must fail the rebuilt check
   * - DR13
     - tail_nominal_ua from spec.toml, not from the design
     - high
     - tail_nominal_ua kept in spec.toml; faults patch only the design
     - ``benches/bias.sp`` reads ``tail_nominal_ua`` from ``benches/ota5t_params.spice``, written from ``designs/ota5t/spec.toml``; faults ``tail_mirror_halved_tail``, ``reference_resistor_halved``, ``startup_removed_core``, ``startup_removed_vgsr`` patch only ``design.toml`` (their patches written by ``tests/faults/design_patches.py``)
     - covered (step 4)
   * - DR14
     - power with NMOS spare sinks, counted at 1.8 V
     - medium
     - NMOS spare sinks; power as 1.8 V times both supply currents plus the sinks' currents
     - ``benches/power.sp``; ``tests/test_crosscheck.py::test_power_against_hand_sum``
     - covered (step 1)
   * - DR15
     - junction capacitance of nf fingers from the model card
     - medium
     - junction capacitance from the model card on the generator's shared-drain geometry
     - ``tensyn/junction.py``; ``tests/test_junction.py``: 10 fingers against ngspice's op, drain and source, within 5% (read 0.01%); nf isolated fingers read over 40% high
     - covered (step 2)
   * - S1
     - a second self-biased loop in the compensated reference has its own zero state; start-up watches one
     - high
     - a start-up path for each loop; the bias bench releases each loop from zero
     - a start-up path each (the switched injector M19 for the core, the diode M21 for the VGS/R branch), each under 1% of its loop (``tests/test_startup_paths.py``: 3.5e-10 % and 0.0014% at worst); the bias bench releases both loops from zero at full supply (``.ic`` on the labelled n1, p1, xv, pv, without uic), with the sense node sn held low in one copy and high in another
     - covered (step 4)
   * - S2
     - the grid can confirm a wrong refusal by simulating the widest pair
     - high
     - every grid L tried before a refusal; a refusal confirmed by simulating the nearest designs, never the widest
     - every grid L tried before a refusal (``tests/test_stage.py::test_longer_l_before_refusing``); ``tensyn verify`` confirms each refusal by a search over (Li, Ll), the pair's width and the load's width at the full tail for the designs nearest to all three figures by the tables, and simulates the nearest three (``verify.nearest``; ``tests/test_verify.py`` counts a refusal that simulation contradicts as a miss)
     - covered (step 3; ``doc/grid40.md``)
   * - R1
     - res_xhigh_po's card tc1/tc2 dropped by ngspice: the simulated resistor is flat in temperature
     - high
     - the reference meets the tail row as ngspice simulates it, and the card's coefficient is put back as the project's own figure
     - ``tests/test_res_tc.py`` (the flat body recorded; the reference with the card's coefficient put back at all 15 points: -19.9% to +21.7% at f713dad, inside +/-25%)
     - covered (step 4)
   * - R2
     - the goal on ac.vinn_rel_db errored in every run
     - medium
     - the guard as a project spec row
     - project ``[[spec]]`` row ``fixture_guard`` in ``signoff/ota5t.toml``; the 'tool:' row dropped
     - covered: -289.3 dB worst of 5 corners, extracted (``signoff run signoff/ota5t.toml -v``, 2026-12-25)
   * - R3
     - a deck line that ngspice drops with a warning passed; the console log landed in the working folder and was never read
     - high
     - "ignored" warnings are errors; both logs read from the run folder
     - ``tensyn/ngspice.py`` (dropped lines, models and model parameters are errors; both logs read from the run folder; no log is an error); ``tests/test_ngspice.py`` (one bad line among good ones, a dropped model parameter, a missing model, a failed measure reaching the error check, nothing left outside the run folder, no log)
     - covered
   * - R4
     - the guard check took the outer frame as the pair's ring
     - high
     - the ring's hole must hold only the pair and its dummies
     - ``tensyn/layout/guard_check.py`` (the ring's hole holds only the pair's diffusion); ``tests/test_guard_check.py`` (inner walls removed from the built GDS; a ring that also holds another cell's diffusion, and the same diffusion just outside); fault ``guard_ring_inner_walls_removed``
     - covered
   * - R5
     - a fault on a stretch row is never caught; one dead spare passed
     - high
     - a binding project row per spare, each with its fault
     - ``benches/bias.sp`` prints ``spare_a_error_pct``, ``spare_b_error_pct`` and the worse of the two (``tests/test_bias_bench.py``, unequal values in both orders); binding project rows ``spare_a_current``, ``spare_b_current``; faults ``spare_a_broken``, ``spare_b_broken``
     - covered
   * - R6
     - robust sizing must judge each row where the limits file does; sized tail within 5% of ``tail_nominal_ua``
     - high
     - robust mode takes each row's points from the limits file; the sized tail within 5% of its nominal or sizing stops
     - ``stage.judged_points`` reads the limits file (``tests/test_limits_rows.py``); robust reruns in ``stage.size``; the stop on the tail nominal (``tests/test_stage.py::test_tail_far_from_its_nominal_stops``); halved-tail UGB caught on the tool-sized ota5t
     - covered (step 3)
   * - R7
     - a generated design.toml copied by a fault's build would undo the fault
     - high
     - make size writes build/size, make commit-design copies; views and layout read the committed record
     - ``make size`` writes ``build/size/design.toml``, ``make commit-design`` copies; ``[[rebuilt]]`` pair; the design-record faults caught after the switch (``signoff run``, 2026-12-25)
     - covered (step 3)
   * - R8
     - sizing must try every grid L before refusing; the grid's optional columns
     - medium
     - every (Li, Ll) tried before a refusal; optional grid columns defaulted and printed
     - every (Li, Ll) of the grid tried before a refusal (``tests/test_stage.py::test_longer_l_before_refusing``, ``test_gain_beyond_every_l``); ``vcm_v`` and ``noise_freq_mhz`` optional columns of the grid, defaulted and printed (``tests/test_verify.py``)
     - covered (step 3)
   * - R9
     - tables must carry the card's tc1/tc2; bias sizes for the worse case
     - high
     - the card's tc1/tc2 in the tables; the reference sized for the worse of the flat and card cases
     - tables (``card_factor``), ``tensyn bias`` (R2 centres the union of the flat and card spreads; the worse of the two is the sizing's figure)
     - covered (step 4)
   * - R10
     - each loop's current printed and held by a binding row, a fault per loop
     - high
     - each loop's drop printed and held by a binding row; one fault per loop; loop gate nets labelled
     - bias bench prints each loop's drop across its resistor after the ramp and after the release; rows ``core_loop``, ``vgsr_loop``; faults ``startup_removed_core``, ``startup_removed_vgsr``
     - covered (step 4)
   * - R11
     - a refusal's confirmation used not any(meets); not all(...) passed every test of the grid's checker (one refusal test, one candidate); nearest sorted in reverse and meets without its Ad condition passed too
     - high
     - tests with three candidates and the meeting one in each position; no candidate or no tail current is an unconfirmed refusal (a miss), never a confirmation without a simulation; the real nearest on the tt 27 C tables; a case past each limit of meets
     - ``tests/test_verify.py``: ``test_run_row_one_of_three_candidates_meets`` (three positions), ``test_run_row_no_candidate_is_unconfirmed``, ``test_run_row_no_tail_current_is_unconfirmed``, ``test_nearest_least_shortfall_first``, ``test_nearest_returns_the_least_three_in_either_order`` (grid row 4, pairs searched in both orders), ``test_meets_fails_just_past_one_limit``; each mutation of the finding, applied to a copy, fails them
     - covered
   * - R12
     - the area check compared the floorplan with itself: a prBoundary drawn 5 um taller read 0.00%
     - high
     - an area model of its own in area.py, and the prBoundary held to the drawn shapes' bounding box
     - the area table on every instance (issue 19)
     - open: ``tensyn:area_prediction``
   * - R13
     - sized designs miss their own specification (13 of 30, 8 of 13, 5 of 6 by 0.2 to 1.9%); noise predicted low in every sized row; a refusal's best figure from one (Li, Ll); the noise sub-grid stops at gm/ID 24
     - high
     - the noise sub-grid over VDS, VSB and down to vth - 0.4 V, each device's fit at its own bias; a default margin of 3%; the best figure of every length and load tried and the least power in a refusal; the load's gm/ID varied
     - ``doc/grid40.md`` and ``doc/draw20.md`` at 79661f5: sized, meeting in simulation and within 15% counted apart, 22 of 22 and 15 of 15 meeting; the split by device in ``doc/sizing.md``; section 3 below
     - covered; the tail path's noise open: ``tensyn:noise_tail_path``
   * - R14
     - crossings, extracted: sf 125 C with the resistor high reads the tail -31.69% and UGB 27.64 MHz; fs -40 C with the resistor low the tail +23.93%
     - high
     - the crossings in a configuration of their own (18 corners: the sheet corners against ss, ff, sf and fs at -40 and 125 C, 1.62 V at ss, ff, sf and tt, 1.98 V at tt); the robust sizing holds Ad and UGB at every crossing the tables predict and counts the capacitance the floorplan draws (``tensyn/layout/wiring.py``); the tail attempted three times
     - ``make crossings`` (``signoff run signoff/ota5t_crossings.toml``, in CI) at b33cd18: Ad and UGB met at all 18 corners, UGB at least 41.80 MHz (sf 125 C, resistor high, 1.62 V; predicted 41.33); ``tests/test_extracted_ugb.py`` (predicted UGB within 3% of the extracted at tt 27 C, sf 125 C and four crossings); ``tests/test_wiring.py`` (the drawn capacitance against Magic's extraction within 10%); ``doc/crossings.md``
     - covered for Ad, UGB and the loops; the tail and spares at the resistor corners open: ``ota5t_crossings:spec:tail_current``, ``tensyn:crossing_tail_resistor``
   * - R15
     - the startup row times the tail on the ramp only; released from zero at ss -40 C the core takes 13.8 us (schematic) and 23.5 us (extracted), and no time row judges the release
     - medium
     - each loop timed by the row's definition after the ramp and after the release, the latest reported; a switched start-up driven by the VGS/R loop
     - ``benches/startup.sp`` times the tail, the core (v(rs)) and the VGS/R branch (v(yv)) after the ramp and after two releases from zero (sense node sn low and high), t_us the latest of the nine; the switched start-up M19 (injector), M20 and M22 (sense node), sized by ``bias.sense_fingers`` (``tests/test_bias.py``); the injector draws at most 3.5e-10 % of the core (``tests/test_startup_paths.py``); the nine times at the 15 points, extracted, in ``designs/ota5t/README.md``; faults ``startup_removed_core`` and ``startup_removed_vgsr`` caught by their loops' rows
     - covered at the 15 points and at the 18 crossings (``doc/crossings.md``, stretch row ``startup`` met, 1.26 us at most)
   * - R16
     - offset 2.39 mV extracted against the 2 mV stretch row; the load holds 89% of the variance
     - medium
     - the sizing holds the offset sigma from the kit's matching constants (``tensyn/mismatch.py``, Pelgrom on VT, each finger a device as drawn), at 1.5 mV (``offset_mv`` in the specification)
     - the stretch row ``offset_sigma`` at b33cd18: 1.526 mV extracted, 40 samples (predicted 1.469); ``tests/test_mismatch.py`` (the constants read from the kit, one device and the stage by hand, the sizing's step just past its aim, the estimate against the 40-sample run within 15%)
     - covered
   * - R17
     - the reference's mirrors are not drawn for matching (M16/M17/M18 on separate islands 2.98 and 7.11 um apart; M9/M10 3.9 um apart; the core mirror at unequal well distances)
     - medium
     - unit fingers, common centroid, end dummies, equal well distances; a match check on the GDS
     - the match check and its fault (issue 19)
     - open: ``tensyn:reference_matching``
   * - R18
     - crossing corners added to signoff/ota5t.toml would make the locked rows judge there, so four faults would no longer turn a pass into a fail
     - high
     - the crossings in a configuration of their own; signoff/ota5t.toml declares no corner
     - ``tests/test_crossings_config.py`` (fails on a ``[[corner]]`` in signoff/ota5t.toml, a planted one included); every fault of ``signoff/ota5t.toml`` caught in ``bash .ci/run`` at b2699b4 (14 of 14)
     - covered
   * - R19
     - a start-up time to 90% is looser than the row's 'stays within 5%' (4.1 us against 5.4 us on a 1.8 us settle)
     - medium
     - the row's definition applied to each loop
     - ``tests/test_startup_bench.py`` on a stand-in block: a 1.8 us first-order settle reads 5.391 us; an overshoot to 110% reads its last exit; each of the nine signals the latest once; a signal that leaves the band after 15 us, a loop under its row's floor or a tail 25% off voids t_us
     - covered
   * - R20
     - a Verilog-A model fitted to the extracted tt figures and judged on the same figures cannot fail
     - high
     - the model's row judges what the fit does not use, with two model faults
     - both model faults caught (issue 20)
     - open: ``tensyn:verilog_a``
   * - R21
     - a default margin in the refusal path refuses the two cases that should be sized
     - medium
     - the margin is an aim: short of it the design is sized at the largest margin reached; refusals use the specification's figures
     - ``tests/test_margin.py``: ``test_half_percent_inside_sized_at_half_percent``, ``test_just_outside_the_specification_refused``, ``test_review_specifications`` (91.2 uW sized at a margin of 1.5%)
     - partly covered: the 121.37 uW case is still refused, ``tensyn:review_case_121uw``
   * - R22
     - a datasheet generated from one run but printing crossings and curves of other commits names figures of a layout that no longer exists
     - medium
     - the datasheet prints only figures of runs it names at its commit
     - the datasheet script refuses a crossings report of another commit (issue 20)
     - open: ``tensyn:datasheet``
   * - issue 37
     - noise judged at tt 27 C only; 20.34 nV/rtHz at tt 125 C
     - high
     - re-sized holding noise at tt -40, 27, 125 C and sheet corners
     - ``signoff run`` at dd41488: 17.78 at tt 125 C, crossings 19.32
     - covered

2. Repairs from the review of main fd3a2fc
------------------------------------------

The review of main fd3a2fc also found checks of the project's own that no test held. Each item below is
repaired or tested as the table gives, and each named test fails on the mutation that the review ran.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - item
     - failing case
     - repair
     - test or run
   * - 1
     - a refusal confirmed while a candidate meets; no candidate or no tail current read confirmed
     - ``tensyn/verify.py`` ``run_row``
     - ``tests/test_verify.py``: ``test_run_row_one_of_three_candidates_meets``, ``test_run_row_no_candidate_is_unconfirmed``, ``test_run_row_no_tail_current_is_unconfirmed``
   * - 2
     - ``nearest`` untested
     - none needed in the code
     - ``tests/test_verify.py``: ``test_nearest_least_shortfall_first``, ``test_nearest_returns_the_least_three_in_either_order``
   * - 3
     - ``meets`` untested
     - none needed in the code
     - ``tests/test_verify.py``: ``test_meets_fails_just_past_one_limit``, ``test_meets_just_inside_one_limit``
   * - 4
     - ``tensyn/compare.py`` untested; a garbled signoff line or an empty list of errors crashed
     - ``parse_signoff_line``, ``read_points`` (columns checked against the sizing's), ``worst_pct``, ``pct`` refusing a simulated figure that is not positive
     - ``tests/test_compare.py``
   * - 5
     - a figure printed twice was returned as a list
     - ``ngspice.run`` reads one value a figure and raises on a repeat; figures printed once a run are asked for by ``lists``
     - ``tests/test_ngspice.py``: ``test_figure_printed_twice_*``; ``tests/test_verify.py::test_simulate_figure_printed_twice_raises``; ``tests/test_compare.py::test_points_figure_printed_twice_fails``
   * - 6
     - a guard ring partly n+ untested
     - none needed in the code
     - ``tests/test_guard_check.py``: ``test_ring_with_a_piece_outside_psdm_fails``, ``test_ring_with_psdm_cut_beside_it_passes``
   * - 7
     - two sizings at once on an empty junction cache crashed
     - ``tensyn/junction.py``: a run folder per process, the cache written under a name of the process and renamed
     - ``tests/test_junction.py::test_two_sizings_together_on_an_empty_cache``
   * - 8
     - documents behind their code
     - the grid, the sizing benchmark and the offset figure rerun at the commit that lands them
     - ``doc/grid40.md``, ``doc/sizing.md``, ``signoff/pending``
   * - 9
     - two documents folders
     - every document and plot in ``doc/``; this table in place of the old one
     - this file
   * - 10
     - CI time
     - the table sets take a job a core; after them the unit tests (pytest-xdist, a worker a file), the grid, the area instances' sign-offs and the sizing with ota5t's sign-off run side by side
     - ``bash .ci/run`` on a clean clone: 2187 s at fd3a2fc, 1166 s at 503b470 (the closing note gives each step)

3. Sizing that meets what it promises (R13, R21)
-----------------------------------------------

Each item of the work on R13 and R21 is built as the table gives; rows 6 and 7 are the review of 570922b. The runs are named in ``doc/sizing.md``,
``doc/grid40.md`` and ``doc/draw20.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - item
     - what was asked
     - what is built
     - test or run
   * - 1
     - find the noise model's bias by splitting the simulated noise by device
     - ``tests/cases/noise_split.py`` with its deck; the noise sub-grid over VDS 0.3 to 1.2 V and VSB 0 to 0.4 V at 15 VGS points; each device's fit at its own bias (``tensyn/tables.py``, ``tensyn/stage.py``)
     - ``tests/test_noise_split.py`` (each row's terms summed by hand against its total, in the model and in ngspice; each pair and load term within 5% of ngspice's; the tail path as two expected failures); ``tests/test_tables.py`` (the bilinear read by hand, the reach to the DC tables' gm/ID)
   * - 2
     - a default margin, held as an aim, refusals at the specification's own figures
     - ``stage.size`` with ``margin`` (3%), ``tensyn size --margin``, the record's ``[margins]``; ``tensyn verify`` prints each design's margin and every sized design that misses its specification
     - ``tests/test_margin.py``: the margin at its edges (0.5% inside sized at 0.469%, 0.1% outside refused), ``--margin 0`` and a given margin, a garbled ``--margin`` fails; ``tests/test_verify.py::test_summary_by_hand``, ``test_lines_name_each_outcome``
   * - 3
     - a refusal gives the best figure of everything tried and the least power that meets the specification
     - ``Refused.best``, ``stage.furthest`` takes the best of the step that got furthest; ``stage.least_power_met`` up to ten times the power
     - ``tests/test_stage.py``: ``test_furthest_takes_the_best_figure_in_both_orders``, ``test_noise_past_the_flicker_floor_in_both_orders``, ``test_flicker_floor``, ``test_noise_past_the_floor_named_noise``; ``tests/test_margin.py``: ``test_least_power_meets_and_a_step_under_does_not``, ``test_least_power_none_past_the_span``
   * - 4
     - the weak-inversion edge: the sub-grid to the tables' gm/ID, the load's gm/ID varied
     - the sub-grid from vth - 0.4 V; the load at 8, 6, 12, 4 and 16 /V
     - ``tests/test_margin.py::test_review_specifications`` (121.37 uW: an expected failure, ``tensyn:review_case_121uw``; 56.7 uW sized, row 6); ``tests/test_tables.py::test_noise_sub_grid_reaches_the_dc_peak`` (pfet_01v8: an expected failure, ``tensyn:pfet_noise_reach``)
   * - 5
     - the benchmark and the grid again, refusals by cause before and after
     - ``tests/cases/sizing_benchmark.py --jobs``; ``tests/cases/draw20.py``
     - ``doc/sizing.md`` (runs E and F), ``doc/grid40.md``, ``doc/draw20.md``
   * - 6
     - the review of 570922b: its unconfirmed refusal (56.7 uW, Ad 10.3, UGB 1.17 MHz, 12.02 nV/rtHz, CL 0.5 pF) kept as a case with its verdict
     - a row of ``tests/cases/review_specs.csv``, expected sized
     - ``tests/test_margin.py::test_review_specifications`` (sized at a margin of 1.03%); ``tensyn verify`` on it at 72e2fcf: noise 11.97 nV/rtHz predicted, 11.85 simulated, meets
   * - 7
     - the review of 570922b: a test of ``nearest`` that can fail
     - four (Li, Ll) of unequal shortfalls set by hand, given in both orders
     - ``tests/test_verify.py::test_nearest_returns_the_least_three_in_either_order`` (both orders fail with the sort reversed; the test it replaces passed)

4. Second review of the plan: cases that held
---------------------------------------------

Cases from the second review of the plan (found by reading, nothing simulated by the reviewers). Each is
entered here in the project's words; its state is in section 1, ids S1 and S2.

4.1 Two self-biased loops, one start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A compensated reference that adds a self-biased VGS/R branch to the beta-multiplier core has two loops, and
each has a stable state with no current. A start-up that senses and injects into the core alone leaves the
VGS/R branch free to stay dead; a 1 us supply ramp can kick it alive through its mirror node's capacitance,
so benches that only use the fast ramp would pass while a slow ramp (10 ms, picoamperes of displacement
current) leaves it off, with the tail short by the branch's share. Rule for the reference (step 4): each
self-biased loop gets its own start-up sensing and injection, and the ``bias`` bench also releases each loop
from zero current at full supply and prints the worse tail error. Built in step 4 (start-up paths M19 to M21).

4.2 A refusal confirmed at the wrong design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sizing fixes the smallest L whose gain is reachable; if that L needs a very wide pair, its capacitance can
fail UGB and the specification is refused although a longer L meets all three figures. Confirming the
refusal by simulating the widest pair the tables allow picks the worst design for UGB (hundreds of pF at the
current-density floor), so almost every false UGB refusal would count as confirmed and leave the 90%
denominator. Rule for sizing and the grid (step 3): try every grid L before refusing; confirm a refusal only
when a search over L and pair and load widths at the full tail current finds no design meeting all three
figures, and simulate the nearest candidates. Built in step 3 (``tensyn verify``).
