# ==============================================================================
# signoff_b.toml
# Drawn checks of the compactor's test cells, template B
# ==============================================================================
# Not a library: CI does not run it. Compact the cells and B's tap first with
#   .venv/bin/python -m sarco compact -T b --stick tests/cases/split/cinv_1.stk --cdl tests/cases/split --out build/cases cinv_1
#   .venv/bin/python -m sarco compact -T b --stick tests/cases/hpoly/inv2_1.stk --cdl tests/cases/hpoly --out build/cases inv2_1
#   make -o .venv/.done -o .venv-hdl21/.done build/b/gds/sarco_b__tap.gds build/cdl/sarco_b__tap.cdl build/b/lef/sarco12t.lef
# and then run
#   signoff run tests/cases/drawn/signoff_b.toml --only drc,lvs,abutment
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.60
temp = 100

[library]
cells = ["sarco_b__cinv_1", "sarco_b__inv2_1"]
layout = "build/cases/b/gds/{cell}.gds"
schematic = "tests/cases/split/{cell}.cdl"
lef = ["build/cases/b/lef/{cell}.lef", "build/b/lef/sarco12t.lef"]
tap = "sarco_b__tap"

[[cell]]
name = "sarco_b__tap"
layout = "build/b/gds/sarco_b__tap.gds"
schematic = "build/cdl/sarco_b__tap.cdl"
lef = ["build/b/lef/sarco_b__tap.lef", "build/b/lef/sarco12t.lef"]

[[cell]]
name = "sarco_b__inv2_1"
schematic = "tests/cases/hpoly/sarco_b__inv2_1.cdl"
