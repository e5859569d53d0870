# ==============================================================================
# cell.toml
# conb_1's logic for the tie tests
# ==============================================================================
# conb_1's logic, for the tie tests (a copy of cells/conb_1/cell.toml)
[pins]
HI = { direction = "output", function = "1" }
LO = { direction = "output", function = "0" }
