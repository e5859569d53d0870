# Sarco

Sarco is a standard-cell library for SKY130 (the sky130A PDK under `$PDK_ROOT`). Each cell has one
symbolic source, an Hdl21 netlist and a stick file, which a stick-diagram compactor lands on a row
template. The first products are the TRNG entropy latch, the template-B set, an 8-bit entropy block
and an area report. What is not built or not met yet is listed in `signoff/pending`.

## 1. Row templates

Both templates are stated in `templates/templates.toml`, each value with its rule or kit cell.

| template | row height | site | abuts | tap and fill |
|---|---|---|---|---|
| A | 2.72 um | `unithd` (0.46 um) | `sky130_fd_sc_hd` | the kit's |
| B | 4.08 um, 12 tracks of 0.34 um | `sarco12t` (0.46 um) | its own cells | `sarco_b__tap`, `sarco_b__fill_1`, `sarco_b__fill_4` |

Each cell's nwell stands 0.19 um past its sides, so a gap of one to three sites between two cells
breaks nwell.2a (1.27 um) unless fill cells close it. A gap of four sites or more may stay open.
B's tap may stand alone in a row, since each of its implant pieces meets n/psdm.10a and n/psdm.10b
(0.265 um2) by itself. Every GDS is written with the kit's units, a user unit of 1 um and a
database unit of 1 nm, and its coordinates lie on the 5 nm grid.

## 2. Cells

Every cell is built in both templates as `sarco_a__NAME` and `sarco_b__NAME` unless the table below
says otherwise. The cells are characterised at tt_025C_1v80 and ss_100C_1v60 only. At 1.6 V some of
them are slower when colder, so ss_100C_1v60 does not bound their delays below 100 C.

| cell | function | devices |
|---|---|---|
| inv_1 | inverter | nfet_01v8 0.65 um, pfet_01v8_hvt 1.0 um |
| buf_2 | buffer, two stages, output stage folded in two fingers a side | nfet_01v8, pfet_01v8_hvt |
| conb_1 | tie cell: HI at VPWR, LO at VGND | nfet_01v8 0.42 um, pfet_01v8_hvt 0.64 um |
| tap | well and substrate ties (template B only) | none |
| fill_1, fill_4 | fill of one and four sites, the template's rails, nwell, implants and hvtp across a gap (template B only) | none |
| rng_eqlatch_1 | TRNG entropy latch at alpha = 1 (Q = V1 through two stages, the same on V2) | lvt core, L 0.5 um |
| rng_dfrtp_1 | capture flop: positive-edge D flip-flop, static master-slave, active-low asynchronous reset (RESET_B) | nfet_01v8, pfet_01v8_hvt |
| rng_eqlatch_s | the latch at the latch study's high alpha (`study/choice.toml`), with a complementary equaliser | lvt core, L 0.5 um; nfet_01v8_lvt on EQ and six pfet_01v8_lvt on EQB |

conb_1 drives synthesis' constants (HI for 1, LO for 0). Its pfet pulls HI to VPWR and is gated
by LO, and its nfet pulls LO to VGND and is gated by HI, so no gate is tied to a rail. The two gates
are the parts of one split poly column, and the cell takes 3 sites in both templates, as the kit's
conb_1 does. Its Liberty has no arcs. Both devices conduct with no voltage across them, so the
models give it no leakage, and a tie's leakage under 1 fW is written as 0.

rng_dfrtp_1 captures a latch's bit on CLK's rise and is cleared while RESET_B is low. Its master
loop is sized for a short regeneration time, since a late bit can arrive near the capture edge. It
takes 24 sites in template A (the kit's dfrtp_1 takes 20) and 22 in B. Its Liberty holds an `ff`
group with its clear, CLK-to-Q (`rising_edge`) and RESET_B-to-Q (`clear`) tables of 7 x 7, setup
and hold of D for each of D's edges, recovery and removal of RESET_B (3 x 3, CLK's transition by
the other pin's), minimum pulse widths of CLK high and low and of RESET_B low, pin capacitance,
internal energy and leakage in its 12 states. The Liberty's comment states the criterion of each
constraint: setup, hold and recovery hold while CLK-to-Q stays within 10 % of its value far from
the edge, removal while Q stays under 10 % of the swing. The Verilog model holds the flop's
function and clear, the delays and `$setuphold`, `$recrem` and `$width` from the typical corner's
Liberty.

The table below gives the flop's main figures at 0.07 ns and 3.5 fF for delays and at 0.15 ns on
each axis for constraints, from the characterisation of commit 71b323c (`make`, extracted cells),
and setup with D rising from that of a02ad0a, where setup and hold runs start from a state that a
CLK pulse captured (after a clear by RESET_B the master switches sooner, and setup with D rising
came out 8 to 22 ps shorter). A negative hold means that D may change that long before CLK's rise, a
negative recovery that RESET_B may be released that long after it. D's capacitance is the mean of
its values with CLK low and with CLK high; with CLK low it is larger.

| figure | A tt | A ss | B tt | B ss |
|---|---|---|---|---|
| CLK to Q rise (ps) | 460 | 786 | 474 | 810 |
| CLK to Q fall (ps) | 435 | 705 | 461 | 747 |
| RESET_B to Q fall (ps) | 238 | 382 | 245 | 394 |
| setup, D rising / falling (ps) | 33 / 41 | 60 / 45 | 41 / 42 | 75 / 47 |
| hold, D rising / falling (ps) | 61 / -33 | 99 / -33 | 57 / -34 | 93 / -34 |
| recovery / removal of RESET_B (ps) | -60 / 184 | -88 / 287 | -62 / 193 | -95 / 304 |
| CLK high / low, RESET_B low (ps) | 264 / 306, 326 | 473 / 454, 481 | 274 / 315, 331 | 492 / 475, 489 |
| CLK, D, RESET_B capacitance (fF) | 1.8, 3.7, 4.0 | 1.7, 3.8, 3.9 | 2.0, 4.2, 4.3 | 2.0, 4.2, 4.2 |
| mean leakage (pW) | 15.5 | 35.2 | 15.5 | 33.8 |

The extracted flop is about 1.5 times slower from CLK to Q than the kit's dfrtp_1 at the same point
(design review L26). Its metastability comes from the signoff bench `dfrtp_meta` (`benches/dfrtp.py
--figures meta`) on the extracted cell at each corner. It gives tau from CLK-to-Q near the
metastable point, the window T_w of the synchroniser model (MTBF = exp(t_r / tau) / (T_w f_clk
f_data), D rising) and tau = C / G_m of the master loop as a second calculation. The extracted
diffusion and wiring capacitance on M and MB (5.1 and 6.6 fF against 3.0 and 3.6 fF in the
schematic, template B at tt) slows the loop to 1.6 to 1.8 times the schematic's tau (35 ps at tt,
73 ps at ss). The table gives the figures of `signoff run` of both libraries on commit 71b323c.

| template | corner | tau (ps) | T_w (ps) | C / G_m (ps) | ratio |
|---|---|---|---|---|---|
| A | tt_025C_1v80 | 56.8 | 174 | 55.3 | 1.03 |
| A | ss_100C_1v60 | 124.4 | 114 | 121.1 | 1.03 |
| B | tt_025C_1v80 | 58.5 | 201 | 56.5 | 1.04 |
| B | ss_100C_1v60 | 127.6 | 112 | 123.6 | 1.03 |

rng_eqlatch_s is the latch at alpha 4 on the core devices. V_S rises toward VPWR with alpha and
takes the overdrive of an nfet equaliser with it, so beside the nfet on EQ it has three
pfet_01v8_lvt (0.48/0.35 um) on EQB each side of the axis, and EQB comes from an lvt inverter each
side. The equalised state holds with 2 g_eq / (G_m - g_ds) of 4.2 at tt and 3.7 at ss (template B,
reduced sweep of 8fccbdf). V1's and V2's crossing wires each run between an EQ track and the EQB
track, so that EQ's fall and EQB's rise couple alike into both nodes, which keeps the trip offset
within the 500 uV of the row eqlatch_s_trip_offset. The cell takes 41 sites in template A and 38 in
B. From the characterisation of 8fccbdf (template B, tt and ss): t_d, from EQ's fall to |V1 - V2| =
VDD/3 from a 50 uV start, is 1.28 and 2.13 ns against 1.16 and 2.02 ns for rng_eqlatch_1 (Q moves
later, as the Liberty's `falling_edge` arc from EQ to Q gives), the static power with EQ high is 68
and 30 uW against 32 and 14 uW, EQ's capacitance is 12 fF against 1.4 fF, and EQ high for 0.80 and
1.62 ns erases the last bit against 1.64 and 4.54 ns (with no load on Q; a load on Q lengthens it).
Its Liberty states them. The latch study's report (`study/report.md`) gives why alpha 4 was chosen.

Both latches hold Q at VPWR while EQ is high, since their first buffer stage switches below the
core's V_S. With nominal devices the latch resolves to a random bit when EQ falls, and a 0 brings Q
down. Device mismatch, which is not characterised here, gives each latch a static offset that the
latch paper expects a per-die calibration to cancel, and it can lengthen the EQ high time that
erases the last bit. When EQ rises again after a 0, Q returns to VPWR. A bit still unresolved at the
capture edge reads as 1. Each Liberty carries both edges (`falling_edge` for the decision,
`rising_edge` for the erase), the pin capacitance, internal energy, leakage with EQ high and low,
and EQ's minimum high time.

## 3. Building

On a fresh clone two commands do everything, the Python environments included.

    make          # every view of both libraries under build/, Liberty included
    make test     # unit tests, the build, the latch's symmetry test and `signoff run` of both libraries

`make` creates `.venv` (gdstk, numpy, scipy, ortools, pytest) and `.venv-hdl21` (hdl21 and
sky130-hdl21, which need their own protobuf) on first use, both with Python 3.11 (the Makefile's
`BASE_PYTHON`, default `python3.11`), since hdl21 7.0 does not install under the system's Python 3.13.
`.ci/run` installs python3.11 and its venv module with apt where they are missing. The other targets are listed below.

| target | product |
|---|---|
| `lib-a`, `lib-b` | one template's CDL, GDS, LEF, .mag and Verilog |
| `char` | Liberty of both templates at both corners, from the extracted cells (the flop's sequential tables included), and the second calculations (`build/T/lib/checks.md`) |
| `symmetry-a`, `symmetry-b` | the entropy latch's symmetry test |
| `views` | copies build/ into the committed `cdl/`, `lef/`, `lib/` and `verilog/` |
| `unit` | the unit tests alone |
| `signoff-a`, `signoff-b` | `signoff run` of one library |
| `pending` | prints `signoff/pending` |
| `variants-a`, `variants-b` | the latch study's variants, compacted and extracted |
| `sweep` | the latch study (100 copies a point, both corners), then `study/report.md` |
| `study-checks` | the reduced sweep's second calculations and its report under `build/study/b/reduced/` |

Characterisation runs one ngspice session per cell and corner on a pool of workers (`python -m
pool`, `CHAR_JOBS` workers, the number of cores by default), which also runs the study's reduced
sweep. `.ci/run` is what CI runs: it installs what the project uses, then runs `make` and
`make test` on the clean clone.

## 4. Sign-off

The project needs the machine's `signoff` command, which is its sign-off. The project does not
write the checks that it makes (DRC, LVS, extraction, LEF, abutment, originality, logic, Liberty
and arcs). `signoff run signoff/sarco_b.toml` judges library B. Only a last line of
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending` with its reason, and no release is made while that list holds a row.

The specification's part of each configuration, `signoff/sarco_T.limits.toml`, is locked. It is
kept as an equal copy of the locked specification and compared by `signoff lock`.

The figures that signoff does not simulate again are compared at one point with a hand calculation
or a second simulation by `python -m char.checks` (part of `make char`). For the flop these are each
kind of constraint (it must hold 2 ps past its value and fail 2 ps short of it, read from a
waveform) and the leakage of one state at an operating point reached from a nodeset rather than by
forcing. For conb_1 it is the leakage at the operating point reached from a nodeset of the opposite
state (HI low, LO high), which must return to HI high and LO low. The entropy latch's bench
(`benches/eqlatch.py`, run by signoff on the extracted cell at each corner) reports the node
mismatch, the resolution under large offsets of each sign, the latch's own trip offset, eq. (2) of
the latch paper beside its second simulation, and EQ's minimum high time. The flop's bench
(`benches/dfrtp.py --figures meta`) reports tau, T_w and tau's second calculation.

Each library lists its faults, which signoff plants in a copy of the project. The table below
gives them and what must catch each.

| fault | patch | caught by |
|---|---|---|
| `eqlatch_moved_inner_wire` | one inner wire of rng_eqlatch_1's stick moved one track | the symmetry test |
| `eqlatch_device_mismatch` | the latch's core pfets unequal | the symmetry test |
| `dfrtp_d_clk_swap` | D and CLK swapped in the flop's netlist and stick alike (lvs still passes) | signoff's logic check |
| `dfrtp_label_swap` | the D and CLK labels exchanged as the GDS is written | signoff's lvs |
| `dfrtp_stick_pin_swap` | D and CLK swapped in the flop's stick alone | the compactor's check of the stick against the netlist |

A swap in the stick alone never reaches lvs, because the compactor refuses a stick whose nets
disagree with the netlist at any device or pin (design review L25).

## 5. The latch study

The study sweeps alpha (the core's PMOS:NMOS width ratio) in two flavours, each drawn from one
latch's netlist and stick: `core` (nfet_01v8_lvt with pfet_01v8_lvt) from rng_eqlatch_s, whose
equaliser adds pfet_01v8_lvt on EQB to the nfet on EQ, and `logic` (nfet_01v8 with pfet_01v8_hvt)
from rng_eqlatch_1, with the nfet alone. Every variant at alpha 1, 2, 4, 8, 12, 17 and 24 is
compacted from its latch's stick, extracted
with `signoff extract` (`make variants-b`, listed in `study/variants_b.toml`) and simulated at both
corners by `python -m study.sweep`, one ngspice session a corner. `make sweep` runs 100 noisy copies
a point and writes `study/report.md` with its plots under `build/study/plots`. CI runs a reduced
sweep of rng_eqlatch_1 and rng_eqlatch_s (20 copies a point, both corners) in the characterisation's
worker pool, and `python -m study.checks` compares its t_d, sigma, static power, operating point,
trip offset, offset per fF and energy per decision with their second calculations.

Device noise is not simulated in the transient. Each core gate has a Gaussian source in series whose
rms follows eq. (3) of the latch paper with G_m from the operating point. The sources are ngspice's
`trrandom`, because its `trnoise` on this machine does not follow `setseed` (a test keeps the case),
and the study's seeds must be fixed.

## 6. Source tree

The tree is laid out as follows. The simulation code is layered: `sim/` lies beneath `char/`,
`benches/` and `study/`, which never import one another, and `pool/` lies above `char/` and
`study/` (`tests/test_layers.py`).

| path | contents |
|---|---|
| `cells/NAME/` | `netlist.py` (Hdl21), `NAME.stk` (stick) and `cell.toml` (pins and logic) |
| `templates/`, `rules/` | row templates, and the kit's rules that the compactor uses, by rule name |
| `sarco/` | the compactor (`sarco/compact/`, a file a stage: folding, y stage, x stage, landing, drawing) and the writers of GDS, .mag, LEF, CDL and Verilog; the symmetry test |
| `sim/` | the SPICE layer: netlist reader, deck filling, ngspice batch runs and sessions, log readers, the kit's corners and models, the latch's offset transform and bench settings |
| `char/` | characterisation: decks, Liberty writer, second calculations |
| `pool/` | the worker pool of the characterisation and the reduced sweep, its stored results and the Liberty files (`python -m pool`) |
| `benches/` | ngspice benches that signoff runs, and the capture flop's testbench (`benches/dfrtp.py`, schematic and signoff) |
| `study/` | the latch study: sweep, fit, late bits, report, `choice.toml` and `report.md` |
| `signoff/` | configurations, the locked limits, `pending` |
| `cdl/`, `lef/`, `lib/`, `verilog/` | committed views, written only by `make views` |
| `tests/` | pytest; own inputs in `tests/cases/`, files from elsewhere in `tests/fixtures/`, fault patches in `tests/faults/` |
| `doc/` | `stick-format.md` and `design_review.rst` |
| `build/` | everything built, never committed |
