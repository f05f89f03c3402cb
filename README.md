# tensyn

tensyn sizes a SKY130 differential input stage (an `sky130_fd_pr__nfet_01v8` input pair, an
`sky130_fd_pr__pfet_01v8` current-mirror load and an NMOS tail) and its bias from a written specification,
draws its layout, and proves it by simulation before and after extraction. The method follows "A CAD Tool for
the Optimal Synthesis of Input Stage Differential Amplifier", chapter 6, section 6.2, with gm/ID tables swept
from the kit's models in ngspice in place of the thesis's square-law models.

State: steps 1 to 5 of the plan. `tensyn size SPEC.toml` sizes the stage from a
specification (`doc/sizing.md`): the constant-power line, point A for gain, right for UGB, right for noise by
the positive root of eq. 6.9, every grid L and five load gm/IDs before a refusal. It aims at a margin of 3% on
Ad, UGB and noise (`--margin`), and sizes at the largest share of it that the tables reach. A refusal gives the
best figure of everything tried and the least power that meets the specification. `--least-power`;
`--corners all` holds each row where the limits file judges it. `tensyn bound SPEC.toml` prints the loaded Ad*UGB bound of section 6.5.
`tensyn verify FILE.csv` sizes a file of specifications, simulates each sized stage in the sign-off's fixture
and confirms each refusal by simulating the nearest designs: use case 1's grid of 40 (`doc/grid40.md`) and
twenty specifications drawn at random (`doc/draw20.md`).
`tensyn area SPEC.toml` searches the pair and the load jointly over (L, gm/ID) for the least gate-plus-resistor
area at each of 12 powers and prints the curve with the predicted layout area beside it (`doc/area.md`,
`doc/area-power.png`); three of its designs are laid out and signed off as instances (`designs/ota5t_area_*`).
`tensyn bias SPEC.toml` sizes the stage's reference (a beta-multiplier core and a self-biased VGS/R branch
summed into one diode, each loop with its own start-up path) and predicts the tail and spare currents at the
15 points from the tables, with the resistor flat as ngspice simulates it and with the card's temperature
coefficient. The block `ota5t` is sized by the tool with that reference (`designs/ota5t/README.md`); its views
come from `tensyn views`, its layout from `tensyn layout`. `tensyn tables` sweeps the gm/ID tables per corner
and temperature (`doc/tables.md`): nfet_01v8, pfet_01v8, pfet_01v8_lvt and res_xhigh_po with its card
coefficients. What is not built or not met yet is
listed, a row each, in `signoff/pending`.

## On a fresh machine

    make demo    # sizes ota5t from designs/ota5t/spec.toml, writes its views and layout, and prints predicted
                 # against simulated (extracted) Ad, UGB, noise, power and area at tt 27 C
    make test    # all 15 table sets; then, side by side, the unit tests, the grid of 40, the area instances'
                 # sign-offs, the sizing followed by the sign-off run of ota5t, and ota5t's sign-off at the
                 # crossings

`make test` uses every core that `nproc` gives (`JOBS=N` sets another count): the table sets take one job a
core, the unit tests and each area instance's sign-off half of them. `make tables-all` builds all 15 table sets
(166 s with 4 jobs on this 8-core machine; not timed on 2 cores); `make size` writes `build/size/design.toml`
(300 s on one core at dd41488: the reference is sized over 30 points, then the stage over the 15 points and
the crossings that the tables reach) and `make commit-design` copies it to `designs/ota5t/design.toml`; `make
bias` prints the reference's 15-point table.

`make setup` installs the Python package with its pinned dependencies; `bash .ci/run` does the whole CI job
(installs, `make test`, prints the pending list, checks that the build left `designs/` and `benches/` as
committed).

## Tools it needs

Python 3.11 with numpy, scipy, pandas, spicelib, matplotlib, pytest and klayout (pinned in `pyproject.toml`);
ngspice, xschem, Magic, netgen and KLayout, and the sky130A kit under `$PDK_ROOT`.

The sign-off is the machine's `signoff` command (`signoff run signoff/ota5t.toml`): DRC in the kit's KLayout
deck and Magic, LVS with netgen, extraction, and every row of the binding table re-simulated on the extracted
netlist at every corner and temperature it names. Only its last line `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything failing is listed in `signoff/pending`. ota5t (sized by `tensyn size`,
with its reference) reads `SIGNOFF PASS` in `signoff run signoff/ota5t.toml -j 8` in `bash .ci/run` at ecd9219
(12 of 12 spec rows, 14 of 14 faults caught). Its crossings read `SIGNOFF OPEN` in `signoff run
signoff/ota5t_crossings.toml -j 4` in the same run, with the tail and the spares at the resistor's sheet
corners listed (`doc/crossings.md`). Each laid-out instance of the area curve reads `SIGNOFF PASS` under its
own configuration in the same run (`doc/area.md`). The items of the specification not built yet stay in
`signoff/pending`.

## Layout of the repository

| path | holds |
|---|---|
| `tensyn/` | the package: `thesis.py` (the chapter's equations, the one copy), `spec.py` (the specification), `stage.py` (the section 6.2 procedure on the tables, robust mode at the limits' points and the crossings, the reference's tail at each point, the design record), `bias.py` (the reference: prediction from the tables at any supply and resistor corner, and sizing), `mismatch.py` (the offset sigma from the kit's matching constants), `ac.py` (the stage's small-signal network in the benches' fixture: UGB with the mirror's pole, noise), `bound.py` and `size.py` (the commands), `verify.py` (the grid: sizing, simulation, refusals confirmed), `compare.py` (predicted against simulated), `design.py` (the design record), `views.py` (xschem views), `layout/` (Magic devices, klayout.db assembly, guard-ring check, the drawn capacitance of each net in `wiring.py`), `sweep.py` and `tables.py` (gm/ID tables and their refusing lookup), `junction.py` (junction capacitance from the model card), `plots.py`, `ngspice.py` (the one ngspice runner), `bench.py`, `cli.py` |
| `designs/ota5t/` | `spec.toml` (targets, margins and bench intent), generated `design.toml` (`tensyn size`), `ota5t.sch`, `ota5t.sym`, `ota5t.spice` |
| `benches/` | ngspice decks of the sign-off: `ac`, `noise`, `power`, `bias` (a ramped copy and two copies released from zero current, the start-up's sense node low and high), `offset`, `startup` (each loop and the tail timed in the same three copies); the open-loop `fixture.spice` they share with `stage_grid.sp` (the grid's bench); generated `ota5t_params.spice` |
| `signoff/` | `ota5t.toml` (cells, benches, goal, rebuilt views, faults), the locked `ota5t.limits.toml`, `ota5t_crossings.toml` and its limits (the crossings, `make crossings`), the area instances' configurations, `pending` |
| `tests/` | pytest; `cases/` decks and inputs written here, `faults/` deliberate test bugs |
| `doc/` | the design review table (`design_review.rst`), the sizing and its benchmark, what the tables hold, plots of the tables and of the sizing, a picture of the layout |

Generated files say so in their first line with the command that made them; `make commit-views` copies the
committed views from `build/views`, and sign-off's `[[rebuilt]]` holds them equal to a fresh build.
