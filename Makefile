# tensyn: the steps of the flow for the block ota5t.
# `make demo` builds the views and the layout and prints the tt figures; `make test` runs the unit tests and
# the sign-off (`signoff run`, whose last line SIGNOFF PASS is the only sign-off).
PYTHON ?= python3
DESIGN := designs/ota5t
CELL := ota5t

.PHONY: setup tables tables-all plots views commit-views layout picture signoff test demo clean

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

test: tables views layout
	$(PYTHON) -m pytest -q
	signoff run signoff/$(CELL).toml

demo: views layout
	@for b in ac noise power bias; do signoff sim signoff/$(CELL).toml $$b --corner tt | grep -v '^row '; done

clean:
	rm -rf build
