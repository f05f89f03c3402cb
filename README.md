# tensyn

tensyn sizes a SKY130 differential input stage (an `sky130_fd_pr__nfet_01v8` input pair, an
`sky130_fd_pr__pfet_01v8` current-mirror load and an NMOS tail) and its bias from a written specification,
draws its layout, and proves it by simulation before and after extraction. The method follows "A CAD Tool for
the Optimal Synthesis of Input Stage Differential Amplifier", chapter 6, with gm/ID tables swept from the kit's
models in ngspice in place of the thesis's square-law models (a later step).

State: steps 1 and 2 of the plan. The block `ota5t` is sized by hand (`designs/ota5t/README.md`), with a
resistor-fed stand-in for the beta-multiplier reference; its views come from `tensyn views`, its layout from
`tensyn layout`. `tensyn tables` sweeps the gm/ID tables per corner and temperature (`docs/tables.md`),
which the sizing of step 3 will read. What is not built or not met yet is listed, a row each, in `signoff/pending`.

## On a fresh machine

    make demo    # builds the ota5t views and layout and prints its tt figures (ac, noise, power, bias)
    make test    # the tt 27 C table set, unit tests, then the sign-off run of ota5t

`make tables-all` builds all 15 table sets (about 5 minutes on 2 cores).

`make setup` installs the Python package with its pinned dependencies; `bash .ci/run` does the whole CI job
(installs, `make test`, prints the pending list, checks that the build left `designs/` and `benches/` as
committed).

## Tools it needs

Python 3.11 with numpy, scipy, pandas, spicelib, matplotlib, pytest and klayout (pinned in `pyproject.toml`);
ngspice, xschem, Magic, netgen and KLayout, and the sky130A kit under `$PDK_ROOT`.

The sign-off is the machine's `signoff` command (`signoff run signoff/ota5t.toml`): DRC in the kit's KLayout
deck and Magic, LVS with netgen, extraction, and every row of the binding table re-simulated on the extracted
netlist at every corner and temperature it names. Only its last line `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything failing is listed in `signoff/pending`. ota5t (hand-sized, with the
resistor-fed stand-in bias) reads `SIGNOFF PASS` in `signoff run signoff/ota5t.toml -v` at 2026-12-25
(10 of 10 spec rows, 8 of 8 faults caught); the items of the specification not built yet stay in
`signoff/pending`.

## Layout of the repository

| path | holds |
|---|---|
| `tensyn/` | the package: `design.py` (the design record), `views.py` (xschem views), `layout/` (Magic devices, klayout.db assembly, guard-ring check), `sweep.py` and `tables.py` (gm/ID tables and their refusing lookup), `junction.py` (junction capacitance from the model card), `plots.py`, `ngspice.py` (the one ngspice runner), `bench.py`, `cli.py` |
| `designs/ota5t/` | `spec.toml` (targets and bench intent), `design.toml` (devices, hand-written for now), generated `ota5t.sch`, `ota5t.sym`, `ota5t.spice` |
| `benches/` | ngspice decks of the sign-off: `ac`, `noise`, `power`, `bias`, `offset`; generated `ota5t_params.spice` |
| `signoff/` | `ota5t.toml` (cells, benches, goal, rebuilt views, faults), the locked `ota5t.limits.toml`, `pending` |
| `tests/` | pytest; `cases/` decks and inputs written here, `faults/` deliberate test bugs |
| `docs/` | the review table, what the tables hold, a plot of them, a picture of the layout |

Generated files say so in their first line with the command that made them; `make commit-views` copies the
committed views from `build/views`, and sign-off's `[[rebuilt]]` holds them equal to a fresh build.
