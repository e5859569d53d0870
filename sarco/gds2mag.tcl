# ==============================================================================
# gds2mag.tcl
# Magic script saving one GDS cell as .mag
# ==============================================================================
# Inputs come in the environment (SARCO_GDS, SARCO_CELL, SARCO_DIR)
gds readonly false
gds read $env(SARCO_GDS)
load $env(SARCO_CELL)
cd $env(SARCO_DIR)
save $env(SARCO_CELL)
quit -noprompt
