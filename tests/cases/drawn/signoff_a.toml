# ==============================================================================
# signoff_a.toml
# Drawn checks of the compactor's test cells, template A
# ==============================================================================
# Not a library: CI does not run it. Compact the cells first with
#   .venv/bin/python -m sarco compact -T a --stick tests/cases/split/cinv_1.stk --cdl tests/cases/split --out build/cases cinv_1
#   .venv/bin/python -m sarco compact -T a --stick tests/cases/hpoly/inv2_1.stk --cdl tests/cases/hpoly --out build/cases inv2_1
# and then run
#   signoff run tests/cases/drawn/signoff_a.toml --only drc,lvs,abutment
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
cells = ["sarco_a__cinv_1", "sarco_a__inv2_1"]
layout = "build/cases/a/gds/{cell}.gds"
schematic = "tests/cases/split/{cell}.cdl"
lef = ["build/cases/a/lef/{cell}.lef"]

[[cell]]
name = "sarco_a__inv2_1"
schematic = "tests/cases/hpoly/sarco_a__inv2_1.cdl"
