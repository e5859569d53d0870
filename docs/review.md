# Review table

Each finding of the plan's design review ("Design review of the Sarco plan"), the test or run in
this project that covers it, and its state. "open" means no test or run covers it yet.

| id | finding | test or run | state |
|---|---|---|---|
| R1 | an exact mirror of a cross-coupled latch is impossible | stick `crossover` statement parsed, and elements inside the window are left unpaired (docs/stick-format.md); the symmetry test on rng_eqlatch_1 is not built | open: comes with rng_eqlatch_1 |
| R2 | a moved wire is absorbed or crashes the build | tests/test_compact.py `test_moved_mirror_wire_compacts_warns_and_stays_unpaired` (pairs bind by position; the moved wire compacts, warns, has no mirror); `test_mirror_pair_binds_by_position`; V1/V2 labels and the [[fault]] come with the latch | partly covered: unit test passes; fault open |
| R3 | the eq. (2) offset is zero or wrong by construction | the eq. (2) bench and its second simulation | open: comes with rng_eqlatch_1 |
| R4 | the 50 uV start of t_d is swamped | the t_d bench from the trip offset, both signs | open: latch study |
| R5 | the template's hvtp band covers the lvt core | vt layers per device with lvtn and hvtp spacing to the cell side | open: the compactor refuses lvt devices until then (`lvtn per device is not built yet`) |
| R6 | folding makes fingers narrower than the lvt models allow | `w_min`, `l_min` per model in rules/sky130.toml from the kit's model bins; tests/test_compact.py `test_fold_at_w_min` (two fingers of 0.42 um) and `test_fold_5nm_under_w_min` (0.415 um refused, nothing written) | covered for the logic devices; the lvt devices come with the latch |
| R7 | a build that writes the committed views makes `rebuilt` prove nothing | every build target writes under build/; .ci/run fails when `git status --porcelain` is not empty after `make test` | covered by .ci/run; [[rebuilt]] entries come with the first committed views |
| R8 | fill and tap in template A are the kit's cells again | template A names the kit's tap; B has its own tap (sarco_b__tap); signoff `original` on every cell | running: `original` passes for sarco_b__inv_1; cells with no device are not compared by it |
| R9 | the stage budgets overran | .ci/run prints each stage's time against its budget (tools/stage.sh, build/stages.txt) | covered by CI's stage table |
| R10 | characterisation pays the model load on every point | one ngspice session per corner and worker | open: characterisation |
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
| 1 | EQ must erase the previous bit: from each resolved state, a pulse on EQ must leave a residual |V1 - V2| well below sigma at both corners; the minimum EQ high time goes into Liberty and the datasheet | not built yet; pending row brief:check:eqlatch_erases_previous_bit |
| 2 | the EQ-to-Q arc must be characterised from a small stated difference about the trip offset (the worse sign), chosen from an allowed unresolved-bit probability, not from a forced large offset | not built yet; pending row brief:check:eqlatch_eq_to_q_small_offset |
| 3 | rng_srnand_1 must be shown to be a latch: large offsets of each sign give opposite, predicted outputs after CLK rises, at both corners | not built yet; pending row brief:check:srnand_resolves |
