# tensyn: the steps of the flow for the block ota5t.
# `make demo` sizes ota5t from its specification, builds the views and the layout, and prints predicted against
# simulated (extracted) figures at tt 27 C; `make test` runs the unit tests and the sign-off (`signoff run`,
# whose last line SIGNOFF PASS is the only sign-off).
PYTHON ?= python3
DESIGN := designs/ota5t
CELL := ota5t
CROSSINGS := signoff/$(CELL)_crossings.limits.toml
JOBS ?= $(shell nproc)
# half the cores, for each of the checks that `make test` runs side by side
HALF := $(shell echo $$(( ($(JOBS) + 1) / 2 )))

.PHONY: setup tables tables-all plots size commit-design sizing-plot bias area-curve area-views commit-area-views \
	area-layouts area-check area-signoff grid grid-doc draw-doc views commit-views layout picture signoff crossings \
	test unit-tests test-area test-signoff test-crossings demo clean

setup:
	$(PYTHON) -m pip install --quiet -e .

# gm/ID tables: CI builds the set its tests use (tt, 27 C); tables-all builds all 15 (corners x -40, 27, 125 C).
tables:
	$(PYTHON) -m tensyn tables --corner tt --temp 27

tables-all:
	$(PYTHON) -m tensyn tables --all --jobs $(JOBS)

# Least area (use case 2): the curve over 12 powers (doc/area-power.csv and .png) and three laid-out instances
# of it (designs/ota5t_area_*, signoff/ota5t_area_*.toml), each with its views, layout, area check and sign-off.
AREA_INSTANCES := $(sort $(notdir $(wildcard designs/ota5t_area_*)))

area-curve: tables
	$(PYTHON) -m tensyn area $(DESIGN)/spec.toml --design $(DESIGN)/design.toml --powers 12 \
		--csv doc/area-power.csv --png doc/area-power.png --instances

area-views:
	for i in $(AREA_INSTANCES); do $(PYTHON) -m tensyn views designs/$$i --out build/views/$$i || exit 1; done

commit-area-views: area-views
	for i in $(AREA_INSTANCES); do cp build/views/$$i/$(CELL).spice designs/$$i/ || exit 1; done

area-layouts:
	for i in $(AREA_INSTANCES); do $(PYTHON) -m tensyn layout designs/$$i/design.toml --out build/gds/$$i/$(CELL).gds \
		|| exit 1; done

# The floorplan's predicted area against the drawn prBoundary, within 20% (use case 2), for ota5t and each instance.
area-check: layout area-layouts
	$(PYTHON) -m tensyn.layout.area_check $(DESIGN)/design.toml build/gds/$(CELL).gds
	for i in $(AREA_INSTANCES); do $(PYTHON) -m tensyn.layout.area_check designs/$$i/design.toml \
		build/gds/$$i/$(CELL).gds || exit 1; done

area-signoff: area-views area-layouts
	status=0; for i in $(AREA_INSTANCES); do signoff run signoff/$$i.toml -j $(HALF) || status=1; done; \
		exit $$status

# The committed plot of the tt, 27 C set, doc/gmid-tt27.png.
plots: tables
	$(PYTHON) -m tensyn.plots --corner tt --temp 27 --out doc/gmid-tt27.png

# Sizing from the specification, robust over the points the limits file judges (all 15 table sets).
# The record is written under build/size; `make commit-design` copies it, and views and layout read the
# committed record, so a fault that patches the record survives their build. [[rebuilt]] holds the two equal.
size: tables-all
	$(PYTHON) -m tensyn size $(DESIGN)/spec.toml --least-power --corners all --crossings $(CROSSINGS) \
		--out build/size/design.toml

# The reference's 15 points from the tables, flat and with the card's resistor coefficient, beside the pure
# beta multiplier's (tensyn bias, the reference as the sizing draws it for the specification's nominals).
bias: tables-all
	$(PYTHON) -m tensyn bias $(DESIGN)/spec.toml

commit-design: size
	cp build/size/design.toml $(DESIGN)/design.toml

# The committed picture of the sizing in Fig. 6.1's plane, doc/ota5t-sizing.png.
sizing-plot: tables-all
	$(PYTHON) -m tensyn size $(DESIGN)/spec.toml --least-power --corners all --crossings $(CROSSINGS) \
		--out build/size/plot/design.toml \
		--plot doc/$(CELL)-sizing.png

# Use case 1: the grid of 40 specifications sized, simulated, refusals confirmed (tensyn verify); fails when a
# miss or a share under 90% is not on signoff/pending. grid-doc writes doc/grid40.md from a full run.
grid: tables-all
	$(PYTHON) -m tensyn verify tests/cases/grid40.csv --jobs 2

grid-doc: tables-all
	$(PYTHON) -m tensyn verify tests/cases/grid40.csv --jobs 2 --doc doc/grid40.md

# Twenty specifications drawn at random over the same ranges (tests/cases/draw20.py), sized and simulated.
draw-doc: tables-all
	$(PYTHON) -m tensyn verify tests/cases/draw20.csv --jobs 2 --doc doc/draw20.md

views:
	$(PYTHON) -m tensyn views $(DESIGN) --out build/views

# Copy the generated views that are committed; [[rebuilt]] in signoff/ota5t.toml holds them equal to build/views.
commit-views: views
	cp build/views/$(CELL).sch build/views/$(CELL).sym build/views/$(CELL).spice $(DESIGN)/
	cp build/views/$(CELL)_params.spice benches/

layout:
	$(PYTHON) -m tensyn layout $(DESIGN)/design.toml --out build/gds/$(CELL).gds

# The committed picture of the layout, doc/ota5t-layout.png.
picture: layout
	$(PYTHON) -m tensyn.layout.picture build/gds/$(CELL).gds doc/$(CELL)-layout.png

signoff: views layout
	signoff run signoff/$(CELL).toml

# sign-off at the crossings
crossings: views layout
	signoff run signoff/$(CELL)_crossings.toml -j $(HALF)

# The tables first; then the unit tests, the grid, the area instances, the sizing with ota5t's sign-off and
# its crossings side by side, each to the end even when another fails (-k), each one's output kept together (-O).
test: tables-all
	$(MAKE) -k -O -j 5 unit-tests grid test-area test-signoff test-crossings

unit-tests: tables-all
	$(PYTHON) -m pytest -q -n $(HALF) --dist loadfile

test-area: area-check
	$(MAKE) area-signoff

test-signoff: size views layout
	signoff run signoff/$(CELL).toml -j $(JOBS)

test-crossings: views layout
	signoff run signoff/$(CELL)_crossings.toml -j $(HALF)

demo: size views layout
	$(PYTHON) -m tensyn.compare --design build/size/design.toml --signoff signoff/$(CELL).toml

clean:
	rm -rf build
