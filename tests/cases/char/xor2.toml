# a two-input cell whose every arc has two side states, for the slowest-state tests
[pins]
A = { direction = "input" }
B = { direction = "input" }
X = { direction = "output", function = "A^B" }
