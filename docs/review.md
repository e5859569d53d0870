# Review table

Each finding of the plan's design review ("Design review of the Sarco plan"), the test or run in
this project that covers it, and its state. "open" means no test or run covers it yet.

| id | finding | test or run | state |
|---|---|---|---|
| R1 | an exact mirror of a cross-coupled latch is impossible | rng_eqlatch_1's stick declares `crossover 5..9`, where V1 and V2 cross the axis on met1 tracks of their own (tb, tc) with equal met1, vias and li1; the symmetry test (`make symmetry-a`, `make symmetry-b`, sarco/symmetry.py; unit tests in tests/test_symmetry.py) passes on both templates: exact mirror outside the window, equal area and perimeter per layer inside; `test_latch_compacts_mirrored_on_both_templates` | covered |
| R2 | a moved wire is absorbed or crashes the build | pairs bind by stick position (tests/test_compact.py `test_mirror_pair_binds_by_position`, `test_moved_mirror_wire_compacts_warns_and_stays_unpaired`); V1 and V2 labelled in the top cell (`test_latch_compacts_mirrored_on_both_templates`); the [[fault]] eqlatch_moved_inner_wire of signoff/sarco_b.toml (tests/faults/eqlatch_moved_wire.patch moves V1's outer wire one track; its build compacts, writes the CDL and extracts; `make symmetry-b` fails on it) | covered: the fault is caught in `signoff run` |
| R3 | the eq. (2) offset is zero or wrong by construction | bench eqlatch_1_model (benches/eqlatch.py --figures model): C and Cc from an AC run at the operating point with the extracted wiring, V_out0 read when EQ reaches 0 V, V_S from inverter 1's DC transfer, dC signed; second simulation: 1 fF on V2 and the offset that balances it (`eq2_ratio`), own row eqlatch_1_eq2_second_simulation (0.5 to 2) | open: the row fails. The balancing offset has the opposite sign to eq. (2) and under half its size (eq2_ratio -0.31 to -0.45 on both templates and corners, signoff run of the latest commit): EQ's falling edge puts equal charge on unequal capacitances, which eq. (2) leaves out. From a held start with no EQ edge the ratio is +0.88 to +0.91 (`eq2_ratio_held`) |
| R4 | the 50 uV start of t_d is swamped | the latch bench finds the trip offset first (`trip_uv`, bisection with no noise); the characterisation reads the EQ-to-Q arc 50 uV either side of the trip found at each table point (char/latch.py) and checks one point against tau ln(dV_f / dV_i) (build/T/lib/checks.md, ratios 1.02 to 1.19) | partly: the drawn latch's own trip is 60 to 89 uV (A) and -37 to -55 uV (B); a time step of 0.5 or 2 ps instead of 1 ps moved a trip by a few hundred uV at ss in one probe, so these trips are uncertain by about that much; the t_d bench of the study is open |
| R5 | the template's hvtp band covers the lvt core | lvtn over each lvt run and hvtp over hvt pfet runs, with lvtn.9, lvtn.3a/3b, hvtp.4 and the Magic FET-to-FET rules as x constraints, to the cell's sides too; hvtp edges inside a cell on site boundaries; tests/test_latch.py `test_vt_layers_keep_their_rules_and_the_sides`, `test_lvtn_at_its_limit_from_vpwr_passes`, `test_lvtn_5nm_past_its_limit_fails`; signoff drc, lvs and abutment (with three kit cells in A) on rng_eqlatch_1 in both templates | covered |
| R6 | folding makes fingers narrower than the lvt models allow | `w_min`, `l_min` per model in rules/sky130.toml from the kit's model bins; tests/test_compact.py `test_fold_at_w_min`, `test_fold_5nm_under_w_min`; tests/test_latch.py `test_lvt_fold_at_w_min`, `test_lvt_fold_5nm_under_w_min` (an lvt finger of 0.415 um refused) | covered |
| R7 | a build that writes the committed views makes `rebuilt` prove nothing | every build target writes under build/; `make views` alone copies into cdl/, lef/, lib/, verilog/; [[rebuilt]] entries in both configurations name every committed view folder; .ci/run fails when `git status --porcelain` is not empty after `make test` | covered |
| R8 | fill and tap in template A are the kit's cells again | template A names the kit's tap; B has its own tap (sarco_b__tap); signoff `original` on every cell | running: `original` passes for sarco_b__inv_1; cells with no device are not compared by it |
| R9 | the stage budgets overran | .ci/run prints each stage's time against its budget (tools/stage.sh, build/stages.txt) | covered by CI's stage table |
| R10 | characterisation pays the model load on every point | char/: one ngspice session a (cell, corner) job, points stepped with alterparam and reset, a pool of workers with a run folder each; the driver prints simulations and time per library and corner | covered: 2,048 simulations for both libraries and corners in about 6 minutes with 2 workers (helper's run on this machine) |
| R11 | `make sweep` is one serial session of about 6 h | 100 latch copies in one transient | open: latch study |
| R12 | the D/CLK fault's build cascades and crashes | the fault's `build` remakes only the flop | open: comes with rng_dfrtp_1 |
| R13 | a CP-SAT count limit either errors or runs unbounded | sites stage: limit hit is an error (`test_sites_stage_limit_is_an_error`); wire stage: gap reported (`test_wire_stage_limit_reports_the_gap`); conflicts and time per cell in the compactor's table (build/T/compact.md) | covered |
| R14 | trnoise transients abort at tstop | reduced sweep with zero voided runs | open: latch study |
| R15 | the Gaussian fit has no answer at edge data | fit unit tests | open: latch study |
| R16 | 3.33 um rows are not whole 0.34 um tracks | templates/templates.toml states a track pitch and track count per template, never height / pitch; template C is a pending row | open until template C |

## Cases from the second review of the plan

Cases found by reading the plan and the specification, taken with the first issue after they were
filed. None has been simulated yet, because none of the parts they concern is built.

| case | what | state |
|---|---|---|
| 1 | EQ must erase the previous bit: from each resolved state, a pulse on EQ must leave a residual the split V1 - V2 well below sigma at both corners; the minimum EQ high time goes into Liberty and the datasheet | held: the first drawn latch (0.42 um equaliser, core L 0.35 um) stayed split by 80 mV at ss_100C_1v60 with EQ high. Fixed at the cause: core L 0.5 um, a 0.5 um equaliser, and an output buffer whose first stage is skewed so that no Miller capacitance loads the nodes. Own row eqlatch_1_eq_erases_last_bit (eq_min_ns at most 8 ns): 1.43 (A) and 1.60 ns (B) at tt, 3.98 and 4.44 ns at ss; the Liberty gives it as EQ's min_pulse_width_high; the datasheet is not written yet |
| 2 | the EQ-to-Q arc must be characterised from a small stated difference about the trip offset (the worse sign), chosen from an allowed unresolved-bit probability, not from a forced large offset | held, and built: the Liberty arc is read 50 uV either side of the trip found at each table point (the Liberty comment says so); the unresolved-bit probability that 50 uV stands for is not derived yet (it needs the study's sigma) |
| 3 | rng_srnand_1 must be shown to be a latch: large offsets of each sign give opposite, predicted outputs after CLK rises, at both corners | not built yet; pending row brief:check:srnand_resolves |
