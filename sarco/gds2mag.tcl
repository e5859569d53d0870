# Magic Tcl: read one cell's GDS and save it as a .mag in a scratch folder.
# Arguments come in the environment: SARCO_GDS, SARCO_CELL, SARCO_DIR.
gds readonly false
gds read $env(SARCO_GDS)
load $env(SARCO_CELL)
cd $env(SARCO_DIR)
save $env(SARCO_CELL)
quit -noprompt
