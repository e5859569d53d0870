# Sweep and session test cases

Own inputs of tests/test_study_sweep.py. The TOML files stand in for `study/variants_b.toml` and
are copied under that name into a scratch tree. They hold a garbled variant name, a variant of
template A, no cell list, an empty cell list and a list cut off mid-string.

The three decks are run through `sim.spice.Session` with the ngspice on PATH. `divider.sp`
gives v(b) = 1 V at the operating point. `trrandom.sp` and `trnoise.sp` each put one random source
of 1 V rms, stepped every 1 ns, on a 1 kOhm resistor, to compare the values that two sessions
started with the same seed give.
