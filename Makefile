# Sarco: `make` builds the libraries; `make test` runs the unit tests, the build and signoff.
# Every build target writes only under build/; `make views` alone writes the committed views.
SHELL := /bin/bash
PY := .venv/bin/python
HPY := .venv-hdl21/bin/python
STAGE := tools/stage.sh
CELLS_B := inv_1 tap
LIB_B := $(addprefix sarco_b__,$(CELLS_B))
SARCO := $(wildcard sarco/*.py sarco/*.tcl) templates/templates.toml rules/sky130.toml

.PHONY: all venv lib-b cdl-b gds-b mag-b test unit signoff-b pending clean
.SECONDEXPANSION:

all: lib-b

venv: .venv/.done .venv-hdl21/.done
.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@
.venv-hdl21/.done: requirements-hdl21.txt
	python3 -m venv .venv-hdl21
	.venv-hdl21/bin/pip install -q -r requirements-hdl21.txt
	touch $@

# Schematics: CDL from each cell's Hdl21 netlist, in its own venv.
build/cdl/sarco_b__%.cdl: cells/%/netlist.py sarco/cdl.py | .venv-hdl21/.done
	$(HPY) cells/$*/netlist.py --lib sarco_b --out $@

# Layout: the compactor writes GDS, LEF and a report per cell.
build/b/gds/sarco_b__%.gds build/b/lef/sarco_b__%.lef: cells/%/$$*.stk $$(if $$(filter tap,$$*),,build/cdl/sarco_b__$$*.cdl) $(SARCO) | .venv/.done
	$(PY) -m sarco compact -T b $*
build/b/lef/sarco12t.lef: templates/templates.toml sarco/lef.py | .venv/.done
	$(PY) -m sarco site -T b
build/b/mag/sarco_b__%.mag: build/b/gds/sarco_b__%.gds sarco/gds2mag.tcl | .venv/.done
	$(PY) -m sarco.mag $< sarco_b__$* $@

cdl-b: $(LIB_B:%=build/cdl/%.cdl)
gds-b: $(LIB_B:%=build/b/gds/%.gds) $(LIB_B:%=build/b/lef/%.lef) build/b/lef/sarco12t.lef
mag-b: $(LIB_B:%=build/b/mag/%.mag)
lib-b: cdl-b gds-b mag-b
	@$(PY) -m sarco report -T b $(CELLS_B)

unit: | .venv/.done .venv-hdl21/.done
	$(PY) -m pytest -q tests

signoff-b: lib-b
	signoff run signoff/sarco_b.toml

pending:
	@echo "signoff/pending (what is not met yet):"; cat signoff/pending

test: | .venv/.done .venv-hdl21/.done
	$(STAGE) unit 2 -- $(MAKE) --no-print-directory unit
	$(STAGE) compaction 2 -- $(MAKE) --no-print-directory lib-b
	$(STAGE) signoff 10 -- signoff run signoff/sarco_b.toml
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
