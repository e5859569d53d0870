# Characterisation test cases

Own inputs of tests/test_char.py. `check_waves.txt` is a synthetic waveform in ngspice's wrdata
form, made with numpy: the supplies deliver 1 fC (output falling, 0.1 to 0.5 ns) and 19.2 fC
(output rising, 5.1 to 5.7 ns) over a standing 1 pA and then 2 pA, split 3:1 between VPWR and VPB.
`op.out`, `latch.json` (q_eq: Q stands at 1 while EQ is high) and `latch.lib` hold made-up numbers whose second calculations the test repeats in plain
arithmetic.
