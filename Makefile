# discas builds and checks

PYTHON ?= python3
CONFIG := signoff/discas.toml
CORNER ?= tt

.PHONY: all packages rtl tables layout plot timing curves crossed column test pytest signoff pending clean

all: packages rtl tables layout

# the Python packages that the scripts import, installed once per requirements.txt
packages: build/packages.stamp

build/packages.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rtl/row_sequencer_cosim.vvp

build/rtl/row_sequencer_cosim.vvp: rtl/row_sequencer.sv rtl/row_sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

tables: build/tables/summary.txt

build/tables/summary.txt: discas/tables.py signoff/discas.limits.toml build/packages.stamp
	$(PYTHON) -m discas.tables --out build/tables

layout: build/gds/colcore.gds

build/gds/colcore.gds: layout/colcore.py build/packages.stamp
	mkdir -p build/gds
	$(PYTHON) layout/colcore.py $@

# layout picture for the README and the datasheet
plot: build/gds/colcore.gds
	$(PYTHON) layout/plot.py build/gds/colcore.gds doc/colcore_layout.png

# row timing picture for the datasheet, from one simulated row
timing: packages
	$(PYTHON) -m discas.timing_plot doc/row_timing.png --tch 8

# model curves and their figures for the datasheet: the model bench at every
# corner, then the sweeps; not run in CI
curves: rtl layout
	signoff sim $(CONFIG) model -j 4 --samples 0 --out build/curves
	$(PYTHON) -m discas.curves build/curves

# the four shortest benches at corners crossed from the specification's
# ranges, judged by signoff; not run in CI
crossed: rtl layout
	$(PYTHON) -m discas.crossed

# one sequenced dark and lit row at Tch = 1 us, figures printed
column: rtl layout
	signoff sim $(CONFIG) column --corner $(CORNER) --samples 0

test: all pytest signoff

pytest: packages
	$(PYTHON) -m pytest -q tests

# the drawn core first, then the whole column; each prints its wall and CPU time
signoff: all
	@for config in signoff/colcore.toml $(CONFIG); do \
		start=$$(date +%s); \
		bash -c 'signoff run "$$0" || exit 1; times > build/cpu_time' $$config || exit 1; \
		cpu=$$(tail -n 1 build/cpu_time | sed 's/ / user, /'); \
		echo "$$config: $$(( $$(date +%s) - start )) s wall, CPU $$cpu system"; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
