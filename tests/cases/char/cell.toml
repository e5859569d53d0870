# inv_1's logic, for the characterisation tests (a copy of cells/inv_1/cell.toml)
[pins]
A = { direction = "input" }
Y = { direction = "output", function = "!A" }
