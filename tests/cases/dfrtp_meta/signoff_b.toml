# ==============================================================================
# signoff_b.toml
# Metastability bench of rng_dfrtp_1, template B
# ==============================================================================
# Not a library: CI does not run it. Build and extract the cell as for tests/cases/dfrtp_drawn,
#   signoff extract tests/cases/dfrtp_drawn/signoff_b.toml sarco_b__rng_dfrtp_1
# and then run
#   signoff run tests/cases/dfrtp_meta/signoff_b.toml --only spec
name = "dfrtp_meta_b"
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

[[bench]]
name    = "dfrtp_meta"
command = ".venv/bin/python -m benches.dfrtp --figures meta"
cell    = "sarco_b__rng_dfrtp_1"

[[spec]]
name   = "dfrtp_tau_second_calculation"
figure = "dfrtp_meta.tau_ratio"
min    = 0.7
max    = 1.4
about  = "tau from CLK-to-Q over C / G_m of the master loop"
cell   = "sarco_b__rng_dfrtp_1"

[[spec]]
name   = "dfrtp_tau"
figure = "dfrtp_meta.tau_ps"
min    = 0
unit   = "ps"
about  = "resolution time constant from CLK-to-Q near the metastable point"
cell   = "sarco_b__rng_dfrtp_1"

[[spec]]
name   = "dfrtp_window"
figure = "dfrtp_meta.t_w_ps"
min    = 0
unit   = "ps"
about  = "window T_w of the synchroniser model, D rising"
cell   = "sarco_b__rng_dfrtp_1"
