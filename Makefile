# tensyn: the steps of the flow for the block ota5t.
# `make demo` sizes ota5t from its specification, builds the views and the layout, and prints predicted against
# simulated (extracted) figures at tt 27 C; `make test` runs the unit tests and the sign-off (`signoff run`,
# whose last line SIGNOFF PASS is the only sign-off).
PYTHON ?= python3
DESIGN := designs/ota5t
CELL := ota5t

.PHONY: setup tables tables-all plots size commit-design sizing-plot bias grid grid-doc views commit-views layout picture \
	signoff test demo clean

setup:
	$(PYTHON) -m pip install --quiet -e .

# gm/ID tables: CI builds the set its tests use (tt, 27 C); tables-all builds all 15 (corners x -40, 27, 125 C).
tables:
	$(PYTHON) -m tensyn tables --corner tt --temp 27

tables-all:
	$(PYTHON) -m tensyn tables --all --jobs 2

# The committed plot of the tt, 27 C set, docs/gmid-tt27.png.
plots: tables
	$(PYTHON) -m tensyn.plots --corner tt --temp 27 --out docs/gmid-tt27.png

# Sizing from the specification, robust over the points the limits file judges (all 15 table sets).
# The record is written under build/size; `make commit-design` copies it, and views and layout read the
# committed record, so a fault that patches the record survives their build. [[rebuilt]] holds the two equal.
size: tables-all
	$(PYTHON) -m tensyn size $(DESIGN)/spec.toml --least-power --corners all --out build/size/design.toml

# The reference's 15 points from the tables, flat and with the card's resistor coefficient, beside the pure
# beta multiplier's (tensyn bias, the reference as the sizing draws it for the specification's nominals).
bias: tables-all
	$(PYTHON) -m tensyn bias $(DESIGN)/spec.toml

commit-design: size
	cp build/size/design.toml $(DESIGN)/design.toml

# The committed picture of the sizing in Fig. 6.1's plane, docs/ota5t-sizing.png.
sizing-plot: tables-all
	$(PYTHON) -m tensyn size $(DESIGN)/spec.toml --least-power --corners all --out build/size/plot/design.toml \
		--plot docs/$(CELL)-sizing.png

# Use case 1: the grid of 40 specifications sized, simulated, refusals confirmed (tensyn verify); fails when a
# miss or a share under 90% is not on signoff/pending. grid-doc writes docs/grid40.md from a full run.
grid: tables-all
	$(PYTHON) -m tensyn verify tests/cases/grid40.csv --jobs 2

grid-doc: tables-all
	$(PYTHON) -m tensyn verify tests/cases/grid40.csv --jobs 2 --doc docs/grid40.md

views:
	$(PYTHON) -m tensyn views $(DESIGN) --out build/views

# Copy the generated views that are committed; [[rebuilt]] in signoff/ota5t.toml holds them equal to build/views.
commit-views: views
	cp build/views/$(CELL).sch build/views/$(CELL).sym build/views/$(CELL).spice $(DESIGN)/
	cp build/views/$(CELL)_params.spice benches/

layout:
	$(PYTHON) -m tensyn layout $(DESIGN)/design.toml --out build/gds/$(CELL).gds

# The committed picture of the layout, docs/ota5t-layout.png.
picture: layout
	$(PYTHON) -m tensyn.layout.picture build/gds/$(CELL).gds docs/$(CELL)-layout.png

signoff: views layout
	signoff run signoff/$(CELL).toml

test: tables-all size views layout
	$(PYTHON) -m pytest -q
	$(PYTHON) -m tensyn verify tests/cases/grid40.csv --jobs 2
	signoff run signoff/$(CELL).toml

demo: size views layout
	$(PYTHON) -m tensyn.compare --design build/size/design.toml --signoff signoff/$(CELL).toml

clean:
	rm -rf build
