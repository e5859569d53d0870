# ==============================================================================
# signoff_a.toml
# Drawn checks of rng_dfrtp_1, template A
# ==============================================================================
# Not a library: CI does not run it. Write the CDL and compact the cell first with
#   .venv-hdl21/bin/python cells/rng_dfrtp_1/netlist.py --lib sarco_a --out build/cdl/sarco_a__rng_dfrtp_1.cdl
#   .venv/bin/python -m sarco compact -T a --stick cells/rng_dfrtp_1/rng_dfrtp_1.stk rng_dfrtp_1
# and then run
#   signoff run tests/cases/dfrtp_drawn/signoff_a.toml --only drc,lvs,pex,lef,abutment,original
name = "dfrtp_drawn_a"
kind = "cells"
kit  = "sky130"

[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.80
temp    = 25

[[corner]]
name    = "ss_100C_1v60"
process = "ss"
vdd     = 1.60
temp    = 100

[library]
cells     = ["sarco_a__rng_dfrtp_1"]
layout    = "build/a/gds/{cell}.gds"
schematic = "build/cdl/{cell}.cdl"
lef       = ["build/a/lef/{cell}.lef"]
