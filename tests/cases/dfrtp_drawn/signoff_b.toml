# ==============================================================================
# signoff_b.toml
# Drawn checks of rng_dfrtp_1, template B
# ==============================================================================
# Not a library: CI does not run it. Write the CDL and compact the cell first with
#   .venv-hdl21/bin/python cells/rng_dfrtp_1/netlist.py --lib sarco_b --out build/cdl/sarco_b__rng_dfrtp_1.cdl
#   .venv/bin/python -m sarco compact -T b --stick cells/rng_dfrtp_1/rng_dfrtp_1.stk rng_dfrtp_1
#   make -o .venv/.done -o .venv-hdl21/.done build/b/gds/sarco_b__tap.gds build/cdl/sarco_b__tap.cdl build/b/lef/sarco12t.lef
# and then run
#   signoff run tests/cases/dfrtp_drawn/signoff_b.toml --only drc,lvs,pex,lef,abutment,original
name = "dfrtp_drawn_b"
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
cells     = ["sarco_b__rng_dfrtp_1", "sarco_b__tap"]
layout    = "build/b/gds/{cell}.gds"
schematic = "build/cdl/{cell}.cdl"
lef       = ["build/b/lef/{cell}.lef", "build/b/lef/sarco12t.lef"]
tap       = "sarco_b__tap"
