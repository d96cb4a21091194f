PYTHON ?= python3
DRAWN := bias amp splitter
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup gmid layout layout-png demo test pytest signoff pending crossings datasheet cosim clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

gmid: setup
	$(PYTHON) -m cierzo.gmid --corner tt --corner ss --corner ff

layout: setup
	$(PYTHON) -m cierzo.layout build/gds $(DRAWN)

layout-png: layout
	for cell in $(DRAWN); do $$PYTHON_EXE cierzo/layout_png.py build/gds/$$cell.gds doc/layout_$$cell.png; done

demo: setup layout
	signoff sim signoff/cierzo.toml func --corner typical

crossings: setup
	$(PYTHON) -m cierzo.crossings

# plots and results table from a whole signoff run (RUN) and the d_cosim calibration
RUN ?= build/signoff/cierzo
RUN_NAME ?= the signoff run in $(RUN)
datasheet: setup layout-png
	$(PYTHON) -m cierzo.datasheet --run $(RUN) --run-name "$(RUN_NAME)"

# one calibration of the RTL against the whole circuit through d_cosim, typical, outside CI
cosim: setup layout
	mkdir -p build/cosim
	iverilog -g2012 -o build/cosim/cal bench/cosim.sv rtl/cal.sv
	signoff sim bench/cosim.toml cosim --corner typical

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=1; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
