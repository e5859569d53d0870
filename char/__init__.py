"""Characterisation of Sarco's cells: ngspice benches on the extracted netlists, Liberty per
template and corner (Sarco architecture, section 7: Characterisation).

Stages, one a module: plan (what and how), cells (a cell's pins, logic and netlist), session (one
ngspice batch session), logic and latch (the benches), liberty (the writer), driver (the pool and
the Liberty files), checks (second calculations of what signoff does not re-simulate).
"""
