# Tie cell test cases

Own inputs of tests/test_tie.py. `cell.toml` is a copy of `cells/conb_1/cell.toml`, `conb_1.spice`
has the shape of an extracted tie and `conb_1.lef` its size line. `op.out` is a log of
`char/decks/tie.sp` and `check.out` one of `char/decks/tie_check.sp`, with made-up numbers: the
gate, junction and GIDL currents of both devices add up to 0.3 fA, so the second calculation at
1.8 V is 0.54 fW, and the channel currents of 1 pA are the solver's residue that it leaves out.
