# ==============================================================================
# Makefile
# Sarco libraries, views and checks
# ==============================================================================
# Build targets write only under build/, so that [[rebuilt]] compares two different files. Two
# targets write committed files on purpose: views (cdl/, lef/, lib/, verilog/) and sweep
# (study/report.md).
SHELL := /bin/bash
# Both venvs are made with this interpreter, since hdl21 7.0 does not install under Python 3.13
BASE_PYTHON ?= python3.11
PY := .venv/bin/python
HPY := .venv-hdl21/bin/python
STAGE := tools/stage.sh
CELLS_A := inv_1 buf_2 rng_eqlatch_1 rng_dfrtp_1 rng_eqlatch_s conb_1
CELLS_B := inv_1 buf_2 tap fill_1 fill_4 rng_eqlatch_1 rng_dfrtp_1 rng_eqlatch_s conb_1
# Cells with no device, which no CDL is read for and no characterisation runs on
NO_DEVICE_B := tap fill_1 fill_4
LIB_A := $(addprefix sarco_a__,$(CELLS_A))
LIB_B := $(addprefix sarco_b__,$(CELLS_B))
SARCO := $(wildcard sarco/*.py sarco/compact/*.py sarco/*.tcl) templates/templates.toml rules/sky130.toml

.PHONY: all venv base-python char lib-a lib-b views symmetry-a symmetry-b unit signoff-a signoff-b pending test clean \
        variants-a variants-b sweep study-checks
.SECONDEXPANSION:

all: lib-a lib-b

venv: .venv/.done .venv-hdl21/.done
base-python:
	@echo $(BASE_PYTHON)
.venv/.done: requirements.txt
	$(BASE_PYTHON) -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@
.venv-hdl21/.done: requirements-hdl21.txt
	$(BASE_PYTHON) -m venv .venv-hdl21
	.venv-hdl21/bin/pip install -q -r requirements-hdl21.txt
	touch $@

# Schematics
build/cdl/sarco_%.cdl: cells/$$(word 2,$$(subst __, ,$$*))/netlist.py sarco/cdl.py | .venv-hdl21/.done
	$(HPY) $< --lib sarco_$(word 1,$(subst __, ,$*)) --out $@

# Layout
cell = $(word 2,$(subst __, ,$*))
build/a/gds/sarco_a__%.gds build/a/lef/sarco_a__%.lef build/a/compact/sarco_a__%.shapes.json build/a/compact/sarco_a__%.json &: \
        cells/%/$$*.stk build/cdl/sarco_a__%.cdl $(SARCO) | .venv/.done
	$(PY) -m sarco compact -T a $*
build/b/gds/sarco_b__%.gds build/b/lef/sarco_b__%.lef build/b/compact/sarco_b__%.shapes.json build/b/compact/sarco_b__%.json &: \
        cells/%/$$*.stk $$(if $$(filter $(NO_DEVICE_B),$$*),,build/cdl/sarco_b__%.cdl) $(SARCO) | .venv/.done
	$(PY) -m sarco compact -T b $*
# rng_eqlatch_s: its netlist reads rng_eqlatch_1's and the study's choice (study/choice.toml)
build/cdl/sarco_a__rng_eqlatch_s.cdl build/cdl/sarco_b__rng_eqlatch_s.cdl: cells/rng_eqlatch_1/netlist.py study/choice.toml
build/b/lef/sarco12t.lef: templates/templates.toml sarco/lef.py | .venv/.done
	$(PY) -m sarco site -T b
build/a/mag/sarco_a__%.mag: build/a/gds/sarco_a__%.gds sarco/gds2mag.tcl | .venv/.done
	$(PY) -m sarco.mag $< sarco_a__$* $@
build/b/mag/sarco_b__%.mag: build/b/gds/sarco_b__%.gds sarco/gds2mag.tcl | .venv/.done
	$(PY) -m sarco.mag $< sarco_b__$* $@

# Extraction: signoff's own netlist, the one its checks simulate again
build/extracted/sarco_a__%.spice: build/a/gds/sarco_a__%.gds build/cdl/sarco_a__%.cdl
	signoff extract signoff/sarco_a.toml sarco_a__$*
build/extracted/sarco_b__%.spice: build/b/gds/sarco_b__%.gds build/cdl/sarco_b__%.cdl
	signoff extract signoff/sarco_b.toml sarco_b__$*

# Liberty of both templates and the study's reduced sweep, in one worker pool
CHAR_JOBS ?= $(shell nproc)
CHAR := $(wildcard char/*.py char/decks/*.sp sim/*.py pool/*.py) study/sweep.py study/fit.py study/late.py study/choice.toml
CORNERS := tt_025C_1v80 ss_100C_1v60
LIBERTY := $(CORNERS:%=build/a/lib/sarco_a__%.lib) $(CORNERS:%=build/b/lib/sarco_b__%.lib)
$(LIBERTY) &: $(LIB_A:%=build/extracted/%.spice) $(patsubst %,build/extracted/%.spice,$(filter-out $(NO_DEVICE_B:%=sarco_b__%),$(LIB_B))) \
              $(LIB_A:%=build/a/lef/%.lef) $(LIB_B:%=build/b/lef/%.lef) $(CHAR) signoff/sarco_a.toml signoff/sarco_b.toml | .venv/.done
	$(PY) -m pool -T a -T b --jobs $(CHAR_JOBS) --study reduced
build/%/lib/checks.md: $(LIBERTY) char/checks.py char/decks/check.sp
	$(PY) -m char.checks -T $*
char: $(LIBERTY) build/a/lib/checks.md build/b/lib/checks.md

# Verilog, specify delays from the typical corner
build/a/verilog/sarco_a__%.v: cells/%/cell.toml build/cdl/sarco_a__%.cdl sarco/verilog.py build/a/lib/sarco_a__tt_025C_1v80.lib | .venv/.done
	$(PY) -m sarco.verilog -T a --lib build/a/lib/sarco_a__tt_025C_1v80.lib $*
build/b/verilog/sarco_b__%.v: cells/%/cell.toml build/cdl/sarco_b__%.cdl sarco/verilog.py build/b/lib/sarco_b__tt_025C_1v80.lib | .venv/.done
	$(PY) -m sarco.verilog -T b --lib build/b/lib/sarco_b__tt_025C_1v80.lib $*

lib-a: $(LIB_A:%=build/cdl/%.cdl) $(LIB_A:%=build/a/gds/%.gds) $(LIB_A:%=build/a/mag/%.mag) \
       $(LIB_A:%=build/a/verilog/%.v)
	@$(PY) -m sarco report -T a $(CELLS_A)
lib-b: $(LIB_B:%=build/cdl/%.cdl) $(LIB_B:%=build/b/gds/%.gds) \
       $(LIB_B:%=build/b/mag/%.mag) $(LIB_B:%=build/b/verilog/%.v) build/b/lef/sarco12t.lef
	@$(PY) -m sarco report -T b $(CELLS_B)

# Latch symmetry: every drawn layer and device pair mirrored, V1 and V2 alike inside the crossover
symmetry-a: build/cdl/sarco_a__rng_eqlatch_1.cdl build/a/gds/sarco_a__rng_eqlatch_1.gds \
            build/cdl/sarco_a__rng_eqlatch_s.cdl build/a/gds/sarco_a__rng_eqlatch_s.gds
	$(PY) -m sarco.symmetry -T a rng_eqlatch_1 V1 V2
	$(PY) -m sarco.symmetry -T a rng_eqlatch_s V1 V2
symmetry-b: build/cdl/sarco_b__rng_eqlatch_1.cdl build/b/gds/sarco_b__rng_eqlatch_1.gds \
            build/cdl/sarco_b__rng_eqlatch_s.cdl build/b/gds/sarco_b__rng_eqlatch_s.gds
	$(PY) -m sarco.symmetry -T b rng_eqlatch_1 V1 V2
	$(PY) -m sarco.symmetry -T b rng_eqlatch_s V1 V2

# Latch study: each flavour's variants drawn from its latch's own netlist and stick at each alpha:
# core from rng_eqlatch_s (complementary equaliser), logic from rng_eqlatch_1 (nfet equaliser)
ALPHAS := 1 2 4 8 12 17 24
VARIANTS := $(foreach f,core logic,$(foreach a,$(ALPHAS),eqlatch_$(f)_a$(a)))
STUDY_OF_core := rng_eqlatch_s
STUDY_OF_logic := rng_eqlatch_1
variant = $(subst _, ,$(word 2,$(subst __, ,$*)))
vlatch = $(STUDY_OF_$(word 2,$(variant)))
glatch = $(STUDY_OF_$(word 1,$(subst _, ,$*)))
build/study/cdl/sarco_%.cdl: cells/$$(vlatch)/netlist.py cells/rng_eqlatch_1/netlist.py sarco/cdl.py | .venv-hdl21/.done
	$(HPY) cells/$(vlatch)/netlist.py --lib sarco_$(word 1,$(subst __, ,$*)) --cell $(word 2,$(subst __, ,$*)) \
	    --set flavour=$(word 2,$(variant)) --set alpha=$(patsubst a%,%,$(word 3,$(variant))) --out $@
build/study/a/gds/sarco_a__eqlatch_%.gds build/study/a/lef/sarco_a__eqlatch_%.lef &: \
        cells/$$(glatch)/$$(glatch).stk build/study/cdl/sarco_a__eqlatch_%.cdl $(SARCO) | .venv/.done
	$(PY) -m sarco compact -T a --stick cells/$(glatch)/$(glatch).stk --cdl build/study/cdl --out build/study eqlatch_$*
build/study/b/gds/sarco_b__eqlatch_%.gds build/study/b/lef/sarco_b__eqlatch_%.lef &: \
        cells/$$(glatch)/$$(glatch).stk build/study/cdl/sarco_b__eqlatch_%.cdl $(SARCO) | .venv/.done
	$(PY) -m sarco compact -T b --stick cells/$(glatch)/$(glatch).stk --cdl build/study/cdl --out build/study eqlatch_$*
build/extracted/sarco_a__eqlatch_%.spice: build/study/a/gds/sarco_a__eqlatch_%.gds build/study/cdl/sarco_a__eqlatch_%.cdl
	signoff extract study/variants_a.toml sarco_a__eqlatch_$*
build/extracted/sarco_b__eqlatch_%.spice: build/study/b/gds/sarco_b__eqlatch_%.gds build/study/cdl/sarco_b__eqlatch_%.cdl
	signoff extract study/variants_b.toml sarco_b__eqlatch_$*
variants-a: $(VARIANTS:%=build/extracted/sarco_a__%.spice)
variants-b: $(VARIANTS:%=build/extracted/sarco_b__%.spice) build/b/lef/sarco12t.lef
study-checks: $(LIBERTY) | .venv/.done
	$(PY) -m study.checks --csv-dir build/study/b/reduced --lib-dir build/b/lib --char-dir build/b/char \
	    --bench-dir build/study/b/reduced/bench
	$(PY) -m study.report --csv-dir build/study/b/reduced --out build/study/b/reduced/report.md \
	    --plots build/study/b/reduced/plots
sweep: variants-b | .venv/.done
	$(PY) -m study.sweep -T b --mode sweep --jobs 2
	$(PY) -m study.report --csv-dir build/study/b --out study/report.md --plots build/study/plots

# Committed views
views: lib-a lib-b
	mkdir -p cdl lef/a lef/b lib/a lib/b verilog/a verilog/b
	cp $(CORNERS:%=build/a/lib/sarco_a__%.lib) lib/a/
	cp $(CORNERS:%=build/b/lib/sarco_b__%.lib) lib/b/
	cp build/cdl/*.cdl cdl/
	cp $(LIB_A:%=build/a/lef/%.lef) lef/a/
	cp $(LIB_B:%=build/b/lef/%.lef) build/b/lef/sarco12t.lef lef/b/
	cp $(LIB_A:%=build/a/verilog/%.v) verilog/a/
	cp $(LIB_B:%=build/b/verilog/%.v) verilog/b/

unit: | .venv/.done .venv-hdl21/.done
	$(PY) -m pytest -q tests

signoff-a: lib-a
	signoff run signoff/sarco_a.toml
signoff-b: lib-b
	signoff run signoff/sarco_b.toml

pending:
	@echo "signoff/pending (what is not met yet):"; cat signoff/pending

test: | .venv/.done .venv-hdl21/.done
	$(STAGE) unit 2 -- $(MAKE) --no-print-directory unit
	$(STAGE) compaction 2 -- $(MAKE) --no-print-directory $(LIB_A:%=build/a/gds/%.gds) $(LIB_B:%=build/b/gds/%.gds)
	$(STAGE) characterisation 15 -- $(MAKE) --no-print-directory char
	@# 4 min: the latch bench runs once a corner as the second simulation of the trip and the offset per fF
	$(STAGE) study 4 -- $(MAKE) --no-print-directory study-checks
	$(STAGE) views 1 -- $(MAKE) --no-print-directory lib-a lib-b
	$(STAGE) symmetry 1 -- $(MAKE) --no-print-directory symmetry-a symmetry-b
	$(STAGE) signoff-a 5 -- signoff run signoff/sarco_a.toml
	$(STAGE) signoff-b 5 -- signoff run signoff/sarco_b.toml
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
