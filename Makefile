PYTHON ?= python3
DRAWN := bias amp splitter
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup gmid layout layout-png demo test pytest signoff pending crossings clean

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
