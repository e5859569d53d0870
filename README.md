# Sarco

Sarco makes standard cells for SKY130 (the sky130A kit under `$PDK_ROOT`) from one symbolic source
per cell, an Hdl21 netlist and a stick file, and lands each cell on a row template:

- **template A**: the 2.72 um row, site `unithd`, which abuts `sky130_fd_sc_hd`;
- **template B**: a 12-track 4.08 um row with its own site `sarco12t`, tap and fill.

A stick-diagram compactor (`sarco/`, Python 3.11, OR-Tools CP-SAT) places the sticks against the
kit's rules (`rules/sky130.toml`) and the template (`templates/templates.toml`) and writes GDS
(gdstk), a Magic `.mag` (Magic reads the GDS) and a LEF. Each cell's schematic is the CDL that its
Hdl21 netlist writes. The first products are the TRNG entropy latch, the template-B set, an 8-bit
entropy block and an area report; what exists so far and what does not is in `signoff/pending`.

## Set-up and use

On a fresh machine two commands do everything, the venvs included:

    make          # builds the library: CDL, GDS, LEF and .mag under build/
    make test     # unit tests, the build, `signoff run` of every configuration, then signoff/pending

`make` makes `.venv` (gdstk, numpy, scipy, ortools, pytest) and `.venv-hdl21` (hdl21 and
sky130-hdl21, which need a protobuf of their own) on first use. `.ci/run` is what CI runs: it
installs what the project uses and calls `make test`.

Other targets: `make lib-a`, `make lib-b` (each template's cells: CDL, GDS, LEF, .mag, Verilog),
`make symmetry-a`, `make symmetry-b` (the entropy latch's symmetry test), `make char` (Liberty of
both templates at both corners from the extracted cells, char/), `make views` (copies build/ into
the committed cdl/, lef/, lib/, verilog/), `make unit` (the unit tests alone), `make signoff-a`,
`make signoff-b`, `make pending`.

## Cells so far

| cell | template A | template B | what |
|---|---|---|---|
| inv_1 | sarco_a__inv_1 | sarco_b__inv_1 | inverter, nfet_01v8 0.65 um and pfet_01v8_hvt 1.0 um |
| tap | the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 | sarco_b__tap | well and substrate ties |
| buf_2 | sarco_a__buf_2 | sarco_b__buf_2 | buffer, two stages, the output stage folded in two fingers a side |
| rng_eqlatch_1 | sarco_a__rng_eqlatch_1 | sarco_b__rng_eqlatch_1 | the TRNG entropy latch at alpha = 1: lvt core, equaliser on EQ, Q = V1 through a two-stage buffer with the same on V2 |

The latch's bench (benches/eqlatch.py, run by signoff on the extracted cell at each corner) prints
the node mismatch, the resolution under large offsets of each sign, the latch's own trip offset,
eq. (2) of the latch paper beside its second simulation, and the shortest EQ high time that erases
the last bit (`eq_min_ns`: the datasheet's minimum EQ high time).

## Sign-off

The project needs the `signoff` command of this machine; it is the project's sign-off, and the
project does not write the checks it makes (DRC, LVS, extraction, LEF, abutment, originality,
logic, Liberty, arcs). `signoff run signoff/sarco_b.toml` judges library B. Only a last line of
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending` with its reason; no release while that list holds a row.

The specification's part of each configuration, `signoff/sarco_T.limits.toml`, is locked: it is an
equal copy of the locked specification, refreshed with `rsync` and compared by `signoff lock`.

## Layout of the tree

| path | what |
|---|---|
| `cells/NAME/` | `netlist.py` (Hdl21), `NAME.stk` (stick) and `cell.toml` (the logic, for Verilog and Liberty) |
| `templates/templates.toml` | row templates A and B, each value with its rule or kit cell |
| `rules/sky130.toml` | the rules the compactor uses, by the kit's rule names; `w_min`, `l_min` per device model |
| `sarco/` | one module a stage: `stick`, `netlist`, `rules`, `template`, `compact`, `gds`, `mag`, `lef`, `verilog`, `cdl`, `symmetry`, `cli` |
| `signoff/` | configurations, the locked limits, `pending` |
| `benches/` | ngspice benches that signoff runs (`[[bench]]`), plain decks filled by a small Python driver |
| `char/` | characterisation: one ngspice session a cell and corner, NLDM tables, Liberty, second calculations |
| `cdl/`, `lef/`, `lib/`, `verilog/` | the committed views, written only by `make views` |
| `tests/` | pytest; own inputs in `tests/cases/`, files from elsewhere in `tests/fixtures/`, fault patches in `tests/faults/` |
| `docs/` | `stick-format.md`, `review.md` (the design review's findings and what covers them) |
| `build/` | everything built; never committed |
