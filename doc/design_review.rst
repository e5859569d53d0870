=================================
Sarco design review: findings
=================================

This table keeps the result of each review of the Sarco plan and of the landed library. Each row
gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. Severity is high where the case gives a wrong product or a check that passes when it
must fail, medium where it costs a budget or hides a figure, and low otherwise.

1. Findings of the plan review
==============================

The first review ("Design review of the Sarco plan") read the specification and the plan side by
side. Its findings and what covers each in this project are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R1
     - An exact mirror of a cross-coupled latch is impossible, since V1 crosses the axis.
     - high
     - Exact mirror outside a declared crossover window, where V1 and V2 cross on met1 tracks of
       their own with equal met1, vias and li1. Inside the window the device layers still mirror
       and V1 and V2 have equal area and perimeter on each layer.
     - ``make symmetry-a``, ``make symmetry-b`` (``sarco/symmetry.py``, ``tests/test_symmetry.py``),
       ``test_latch_compacts_mirrored_on_both_templates``.
   * - R2
     - A moved wire is absorbed by pairing or crashes the build.
     - high
     - Pairs bind by stick position; V1 and V2 are labelled in the top cell.
     - ``test_mirror_pair_binds_by_position``, ``test_moved_mirror_wire_compacts_warns_and_stays_unpaired``;
       the ``eqlatch_moved_inner_wire`` fault of library B, caught in ``signoff run``.
   * - R3
     - The eq. (2) offset is zero or wrong by construction.
     - medium
     - C and Cc from an AC run at the operating point with extracted wiring, V_out0 after EQ falls,
       dC signed. The second simulation (1 fF on V2) still disagrees with eq. (2) in sign and size,
       because EQ's falling edge puts equal charge on unequal capacitances.
     - Bench ``eqlatch_1_model``, own row ``eqlatch_1_eq2_second_simulation``, which fails and stands
       in ``signoff/pending``.
   * - R4
     - The 50 uV start of t_d is swamped by the latch's own offset.
     - medium
     - The trip offset is found first, and the EQ-to-Q arc is read 50 uV past it at each table point.
     - ``python -m char.checks``: the decision delay against tau ln(dV_f/dV_i + 1). The latch study
       (``study/sweep.py``) finds each variant's trip offset with the noise off and reads t_d from
       50 uV on each side of it (``td_pos_ps``, ``td_neg_ps`` in ``study/report.md``);
       ``python -m study.checks`` compares both with tau ln(dV_f/dV_i) at rng_eqlatch_1 in CI.
   * - R5
     - The template's hvtp band covers the lvt core.
     - high
     - lvtn and hvtp drawn per device run, with their spacing rules to the cell's sides.
     - ``test_vt_layers_keep_their_rules_and_the_sides``, ``test_lvtn_at_its_limit_under_the_hvtp_bar_compacts``,
       ``test_lvtn_5nm_past_its_limit_is_refused``; signoff drc, lvs and abutment on rng_eqlatch_1.
   * - R6
     - Folding makes fingers narrower than the lvt models allow.
     - high
     - ``w_min`` and ``l_min`` per model in ``rules/sky130.toml``.
     - ``test_fold_at_w_min``, ``test_fold_5nm_under_w_min``, ``test_lvt_fold_at_w_min``,
       ``test_lvt_fold_5nm_under_w_min``.
   * - R7
     - A build that writes the committed views makes ``rebuilt`` prove nothing.
     - high
     - Every build target writes under ``build/``; ``make views`` alone writes the views.
     - ``.ci/run`` fails on a changed work tree; [[rebuilt]] names every view folder.
   * - R8
     - Fill and tap in template A would be the kit's cells again.
     - high
     - Template A uses the kit's tap and fill; template B has its own.
     - signoff ``original`` on every cell (cells with no device are not compared by it).
   * - R9
     - The stage budgets overran.
     - medium
     - Budgets restated for 2 cores; CI prints each stage's time against its budget.
     - CI's stage table (``tools/stage.sh``).
   * - R10
     - Characterisation pays the model load on every point.
     - medium
     - One ngspice session per cell and corner, points stepped with ``alterparam`` and ``reset``.
     - The characterisation's run table: 1,948 simulations for both libraries and corners in 177 s
       on 8 workers (``make char`` of this change).
   * - R11
     - ``make sweep`` is one serial session of about 6 h.
     - medium
     - 100 latch copies in one transient, each variant in its own noise deck ended at its own
       decision time, offsets by bisection and at 1 and 2 sigma.
     - ``make sweep`` prints its wall time and core-minutes, and ``study/report.md`` section 1 each
       corner's. The sweep of 8095962 took 64 min at tt and 99 min at ss (2 sessions, on a machine
       shared with CI runs and helpers' builds), within the 2 h a corner. An earlier one took 86 and
       126 min, and 124 and 174 min before the bisection was cut from 3 steps to 2. CI's reduced
       sweep takes about 6 min a corner in the characterisation's pool.
   * - R12
     - The D/CLK fault's build cascades and crashes.
     - medium
     - The fault's build remakes only the flop's CDL and layout (two make targets), never the
       characterisation; signoff extracts and simulates the copy itself.
     - The ``dfrtp_d_clk_swap`` fault in both libraries (``tests/faults/dfrtp_d_clk_swap.patch``),
       caught by signoff's logic check on the flop's Q at each corner.
   * - R13
     - A CP-SAT count limit either errors or runs unbounded.
     - low
     - Sites stage: a limit hit is an error; wire stage: the gap is reported.
     - ``test_sites_stage_limit_is_an_error``, ``test_wire_stage_limit_reports_the_gap``.
   * - R14
     - trnoise transients abort at tstop.
     - medium
     - A voided run fails the stage: the session in ``sim/spice.py`` fails on any error line of
       ngspice. EQ's edges and every stop time stay off the noise sources' steps. The sources are
       ``trrandom``, because ``trnoise`` on this machine ignores ``setseed``.
     - ``tests/test_study_sweep.py`` (a refused command, an ended session, the seed cases); the
       reduced sweep in CI, where a voided run fails the characterisation stage.
   * - R15
     - The Gaussian fit has no answer at edge data.
     - medium
     - The fit fails with a clear message where fewer than two points lie between, and on a flat
       or rising trend.
     - ``tests/test_study_fit.py``: all ones, all zeros and one point between fail; synthetic data
       with a known sigma is recovered at offsets of both signs.
   * - R16
     - 3.33 um rows are not whole 0.34 um tracks.
     - low
     - Each template states its own track pitch and count.
     - Pending until template C.

2. Review of the plan's changes
===============================

The review of the plan's changes ("Design review of the Sarco plan", review of the plan's
changes) reported the cases below, all for parts not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - S1
     - The block's period skips EQ's minimum high time.
     - high
     - The block's clock meets EQ's min_pulse_width_high at each corner.
     - Not built yet (entropy block).
   * - S2
     - Capturing at the 50 uV delay biases bits toward 1.
     - high
     - The study gives the late fraction, the bias toward 1, the min-entropy and the extra time to
       a late fraction of 1e-6, at the Liberty's delay and at the longer time. The block takes its
       capture time from these.
     - ``study/report.md`` section 4 (``study/late.py``, ``tests/test_study_late.py``). The block is
       not built yet.
   * - S3
     - Copies in one transient do not cut the sweep's work.
     - high
     - A 100-copy transient was timed first (123 s at ss for 3 ns with trnoise at a 10 ps step,
       17 s with a 20 ps step and no trtol). Offsets are placed by bisection and at 1 and 2 sigma,
       and each variant's noise deck ends at its own decision time with a noise step of a quarter
       of its tau.
     - ``make sweep``, timed per corner.
   * - S4
     - The CI budget counts two cores twice.
     - medium
     - One worker pool for the characterisation and the reduced sweep (``python -m pool --study
       reduced``), which prints both shares in core-minutes; the stage table gives each stage's
       core time beside its wall time.
     - CI's stage table and the characterisation's run table.
   * - S5
     - A charge-injection remedy tuned on one variant makes the offset worse.
     - medium
     - The study measures the offset per fF of mismatch with both effects beside eq. (2)'s, and
       the offset that the drawn dC causes beside sigma. The equaliser is not changed.
     - ``study/report.md`` section 3; bench ``eqlatch_s_model`` on rng_eqlatch_s.
   * - S6
     - The study may describe cells no longer drawn.
     - low
     - The study is regenerated when the latches' drawing changes.
     - CI's reduced sweep runs on the cells just drawn. ``make sweep`` compacts and extracts every
       variant again from the current stick and compactor before it runs, and the report names
       its run.

   * - S11
     - CI's cost does not fit 60 min on two cores: 108 core-minutes and 37.6 min of wall time on 8
       cores would take about 61 min on 2.
     - high
     - CI runs on the project's 8-core machine kind and its limit is read there. CI prints the total
       core time under its stage table and a 2-core projection, where each stage takes the larger
       of its wall time and half its core time and the installs count their wall time.
     - The projection line under ``.ci/run``'s stage table.

3. Cases from the second review of the plan
===========================================

These cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - case
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - 1
     - EQ must erase the previous bit at both corners. The first drawn latch stayed split by
       80 mV at ss_100C_1v60 with EQ high.
     - high
     - Core L 0.5 um, a 0.5 um equaliser, and a skewed first buffer stage that keeps Miller
       capacitance off the nodes.
     - Own row ``eqlatch_1_eq_erases_last_bit`` (at most 8 ns); EQ's min_pulse_width_high in the
       Liberty.
   * - 2
     - The EQ-to-Q arc must come from a small stated difference about the trip offset.
     - high
     - The falling arc is read 50 uV past the trip found at each table point. The study gives the
       fraction of bits that start within 50 uV of the trip and what they cost (plan review S2).
     - ``make char``; the Liberty comment states the definition; ``study/report.md`` section 4.
   * - 3
     - rng_srnand_1 must resolve to opposite outputs by the offset's sign at both corners.
     - medium
     - None yet, the cell is not drawn.
     - Pending row ``brief:check:srnand_resolves``.

4. Findings on the landed library
=================================

The landed library was tried as a new user would and probed by independent runs. These findings
and their fixes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - L1
     - ``make`` on a fresh clone stops with no rule for a cell's LEF, which only the compactor's
       run makes. CI called ``make test`` alone, whose first stage compacts every cell.
     - high
     - The compactor's GDS, LEF and shape files are one grouped target. ``.ci/run`` runs ``make``
       and then ``make test``.
     - ``tests/test_make.py`` (``make -n`` on an empty build for the default goal, ``lib-a lib-b``,
       ``char`` and ``views``, and a missing stick that must stop it); ``.ci/run`` on a clean clone.
   * - L2
     - The latch's Liberty gave a rise of Q after EQ falls, which Q never makes (Q stands at
       VPWR while EQ is high), with transitions up to 2,092 ns.
     - high
     - Two arcs that Q makes: Q's fall after EQ falls (a 0, read 50 uV past the trip) and Q's rise
       after EQ rises (the reset from a 0), each with its real transition. Internal energy of both
       edges, leakage with EQ high and low. Q's largest transition is now 1.1 ns at ss.
     - ``python -m char.checks`` compares each kind of figure at one point with a second
       simulation read from its waveform (delays, transitions, energies, EQ's capacitance) and the
       summed device currents (leakage), and the decision delay with tau ln(dV_f/dV_i + 1).
       ``test_latch_rows_catch_a_2092_ns_transition``,
       ``test_latch_rows_catch_swapped_rise_and_fall_tables``,
       ``test_liberty_latch_figures_refuse_a_bad_library``.
   * - L3
     - The symmetry test passed a latch with mp2 at 0.47 um and mp1 at 0.42 um in template A.
     - high
     - The test compares every drawn layer of the cell about the axis and the W, L, model and
       fingers of each mirrored device pair in the CDL.
     - ``tests/test_symmetry.py``; the fault ``eqlatch_device_mismatch`` in both libraries, caught
       by ``make symmetry-a`` and ``make symmetry-b``.
   * - L4
     - The review table stood in another folder, without severities.
     - low
     - This file.
     - None needed.
   * - L5
     - No file followed the project's style.
     - low
     - Every source file carries one ruled banner; comments are short labels; the README and
       ``doc/`` are written as datasheets.
     - None: style is not checked in CI.
   * - L6
     - ``python -m sarco site -T a`` stopped with an uncaught error, because template A takes the
       kit's site.
     - low
     - The command refuses the template with a message naming the kit's site.
     - ``test_site_of_a_template_without_its_own_site_is_refused``.
   * - L7
     - The layer word of ``pin NET LAYER col C`` is read and then ignored; the pad is always li1.
     - low
     - None yet: every pin of the library is on li1. The stick format document says so.
     - None.
   * - L8
     - The y stage spaces horizontal poly wires by the met1 rules, so two may land on adjacent
       tracks and the x stage then stops with an overlap error. Template A has no track on its
       poly contact row, so it can place no horizontal poly wire.
     - medium
     - None yet: no cell uses horizontal poly. Part of the compactor's split-gate work.
     - None.
   * - L9
     - ``balance`` sees only track names used by horizontal wires or vias; a name used only at a
       vertical wire's end is refused as unused.
     - low
     - None yet.
     - None.
   * - L10
     - A ``~NET`` token need only touch one device, not stand between two gates as the format says.
     - low
     - None yet.
     - None.
   * - L11
     - A mirrored pin without a partner gets no warning, where wires, poly contacts and vias do.
     - low
     - None yet. The symmetry test names Q's pad as the one shape left out of its comparison.
     - ``make symmetry-a``, ``make symmetry-b`` print it as its own row.
   * - L12
     - An nfet equaliser cannot hold V1 = V2 on the core flavour above alpha 2, so rng_eqlatch_s
       took logic devices against the request's device rule.
     - high
     - Six lvt pfets on EQB join the nfet; core devices.
     - Rows ``eqlatch_s_core_models``, ``eqlatch_s_trip_offset``; ``study/report.md``.
   * - L13
     - Every variant whose pfets fold into three or more fingers had V1 and V2 capacitances apart
       by more than the locked 0.5 % (logic alpha 4: 1.29 % in A, 0.57 % in B; logic alpha 24:
       2.15 % in A), although the symmetry test passed. The crossing wires (V1 on one track, V2
       on the other) ran across whole folded columns, over V2's own pfet gates on one side and
       over the VGND contact, strap and bare stretch on the other.
     - high
     - A folded column in the crossover window stands on its finger nearest the axis, and its
       inner drains are tapped up to their met1 instead of a comb. Every variant is now within
       0.40 % (signoff's extraction), and the library's cells draw the same GDS. The symmetry
       test now requires crossing wiring to keep off a folded device's outer fingers.
     - ``tests/test_fold.py`` and ``tests/test_symmetry.py`` (the old layout fails, the new one
       passes); bench ``eqlatch_s`` (``dc_pct``). ``study/report.md`` comes from a ``make sweep`` on
       the variants as drawn after the fix.
   * - L14
     - The logic flavour's V_S (0.70 V at tt, 0.65 V at ss for alpha 2) lies at the skewed
       output stage's switching point (0.68 V, 0.62 V), where that stage's gain multiplies its
       gate-drain capacitance onto V1 and V2. rng_eqlatch_s's node capacitance C is 18.6 fF against
       6.3 fF for rng_eqlatch_1 (tt, B), and EQ erases the last bit in 12 to 14 ns at tt and 27 to 31 ns
       at ss, over the 8 ns of the erase row.
     - high
     - The logic flavour's first stages now switch above V_S instead: a weak 0.42 x 1.0 um
       nfet_01v8 against a 0.64 um pfet_01v8_hvt switches at 0.84 V (tt) and 0.755 V (ss), so
       their gain at V_S is -0.36 and -1.3, and Q stands at VGND while EQ is high. rng_eqlatch_s,
       then of the logic flavour, erased the last bit in 1.9 ns at tt and 4.4 ns at ss in A, 2.1 and 4.9 ns in B (characterisation), at 17 sites in A and in B. The characterisation, its second calculations,
       the Liberty, the Verilog and the study's late-bit figures take Q's level with EQ high from
       the cell (``[latch] q_with_eq_high`` in ``cell.toml``, and the study's operating point).
       Tried before: an lvt first-stage nfet (1.4 and 5.5 ns on the schematic), which is not
       drawable under an hvt pfet (lvtn meets hvtp in the buffer's columns), and a weaker
       first-stage pfet, 0.42 x 1.0 um, with a 0.65 um equaliser (7.4 and 13.1 ns in A, 8.3 and
       14.6 ns in B, extracted).
     - Own row ``eqlatch_s_eq_erases_last_bit`` in both libraries; ``tests/test_char.py`` (both
       senses of Q, each refused in the other), ``tests/test_verilog.py``, ``tests/test_study_late.py``
       and ``tests/test_study_sweep.py`` (Q's level read at the operating point).
   * - L15
     - ngspice's ``trnoise`` on this machine does not follow ``setseed``, ``rndseed`` or
       ``option seed``: two sessions with one seed give different noise.
     - medium
     - The study's noise sources are ``trrandom`` Gaussian sources of the same rms and step,
       which ``setseed`` fixes.
     - ``tests/test_study_sweep.py`` keeps both cases.
   * - L16
     - Where both rows of a column fold alike into three or more fingers, the inner signal drains
       are not joined to the side column (an inverter with its output in three fingers draws two
       pieces).
     - medium
     - None yet: no cell or variant folds so. The comb of rows that fold apart would serve.
     - None.
   * - L17
     - signoff's abutment array of library A, after rng_eqlatch_s's first stage changed, placed
       rng_eqlatch_1 beside a cell whose hvtp reaches the row edge, under a facing row that steps
       the other way at the same x: the two hvtp corners touch at the row edge (hvtp.1 and hvtp.2,
       two each). rng_eqlatch_1's hvtp ended lvtn.9 (0.38 um) short of the row edge, as its lvt
       core's lvtn did, so its side was a step against any cell with the kit's full hvtp band, and
       a step at the row edge meets an opposite one in a facing row at some site offset.
     - high
     - Fixed. In a cell with lvt devices hvtp now reaches 0.19 um (half of hvtp.1) past the VPWR
       edge at every x: a bar 0.38 um wide centred on the row edge across the cell, the hvt pfets'
       hvtp from the kit band's foot up to the bar's top, and at each side a column of that height
       at least 0.38 um wide. A facing row's bar falls on this one, and a side overlaps a kit
       cell's band over its whole height, so every junction of such cells, kit cells and facing
       rows keeps a strip of at least 0.38 um across the row edge. The bar alone leaves a 0.19 um
       neck beside a kit cell where no row faces it (kit band 1.25 to 2.72 um against the bar's
       2.53 to 2.91 um), which the side columns close. lvtn ends lvtn.9 below the bar, so the
       template check now holds lvtn's top + lvtn.9 + hvtp.1 to at most the height + 0.19 um
       (lvtn's top 2.15 um in A, was 2.34, and 3.51 um in B, was 3.70). hvt pfets of such cells
       stand at the P band's top again. The library's cells keep their widths (rng_eqlatch_1 16
       sites in A and B). The latch study's core variants fold into more fingers under the
       shorter lvt P band: in A alpha 4, 8, 12, 17 and 24 take 26, 36, 50, 64 and 84 sites (were
       23, 30, 43, 50 and 64), in B alpha 2, 17 and 24 take 19, 50 and 57 (were 16, 43 and 50), and
       ``study/report.md`` comes from the variants before this change. With its pfets moved,
       rng_eqlatch_1's EQ minimum high time is now 1.47 and 4.08 ns in A, 1.64 and 4.54 ns in B
       (tt, ss), 2 to 3 % longer. Two facing rows that both leave a gap, on opposite sides of one
       x, still meet at a corner, as the kit's own cells do. Fillers close every gap in a placed
       block, and signoff's arrays of both libraries hold whole rows from x = 0 to one common end.
     - ``tests/test_kit_abut.py`` (rng_eqlatch_1 of A and the vt test cell mixed, whose lvt
       inverter stands at its side, beside the kit's inv_1 and tap, upright and mirrored, with a
       flipped row facing them across VPWR and across VGND at every site step from -16 to 16: zero
       errors from the kit's ``sky130A_mr.drc`` and from lvtn.9 as the kit's ``sky130A.lydrc``
       states it, against 22 hvtp.1 and 22 hvtp.2 errors for the layouts before the fix and 82
       hvtp.1 errors for the bar without side columns); ``test_vt_layers_keep_their_rules_and_the_sides``,
       ``test_lvtn_at_its_limit_under_the_hvtp_bar_compacts``, ``test_lvtn_5nm_past_its_limit_is_refused``;
       a whole ``signoff run`` of each library, open only on its pending rows.
   * - L18
     - With rail straps trimmed li.3 clear of poly-contact pads, template A's inv_1 keeps its 3
       sites but loses 2 of its 9 licons, so its source contacts have fewer cuts and gain nothing.
     - low
     - None yet: the trim is applied wherever a pad stands beside a strap, before the x stage
       knows whether the gate moves closer.
     - ``tests/test_channel.py`` (the trim at li.3 and 5 nm past it); signoff's drc and lvs of
       inv_1 in both libraries.
   * - L19
     - Two li1 shapes of one net in one column are not spaced by the compactor, so a gap under
       li.3 between them would pass the compactor and fail drc.
     - medium
     - None yet: no stick draws such a pair today.
     - None.
   * - L20
     - Per-contact heights are chosen only for contacts marked ``auto``. With every contact free,
       the latch's EQ contact left the li1 that its stick draws between two tracks, which would
       have cut EQ, and one study variant grew a site.
     - low
     - ``auto`` stays opt-in; the stick says where a contact may move.
     - ``tests/test_channel.py`` (staggered heads in both templates).
   * - L21
     - rng_dfrtp_1 compacts to 24 sites in template A (the kit's dfrtp_1 is 20, the goal 21) and 22
       in B. Eight pairs of vias in adjacent columns on adjacent tracks need a 0.43 um column pitch
       for m1.2, and li1 crossing the poly-contact band beside a pad holds most contact columns at
       0.34 um.
     - medium
     - None yet. About 90 fixed track assignments, contacts free to move, vias in rail columns and
       other pin columns were compacted, and none was narrower. A y stage that weighs these x costs,
       or another row order, is the next step.
     - signoff's drc, lvs, pex, lef, abutment and original checks of both libraries; pending row
       ``sarco_a:goals:dfrtp_1_sites``.
   * - L22
     - Drawing the flop found two compactor bugs: an uncontacted source/drain between devices of
       different widths had no diffusion step (poly.7 failed in drc), and an li1 wire from a contact
       or strap to a track was not kept clear of another net's pad in its column (the x stage then
       refused the overlap).
     - high
     - Both fixed; the library's cells and the study's B variants draw byte-identical GDS.
     - ``tests/test_channel.py`` (a case for each, failing before the fix).
   * - L23
     - The LEF writer took every pin on a source or drain for an output, so the flop's D, which
       reaches the master's pass gate, was an OUTPUT in the LEF and an input in the Liberty
       (signoff's liberty check, both corners).
     - high
     - A pin is an OUTPUT only where a device's channel ties it to a rail. Every other cell's LEF
       is byte-identical.
     - ``tests/test_flop.py`` (``test_lef_direction_by_what_drives_the_pin``); signoff's liberty
       check of both libraries.
   * - L24
     - The flop's first characterisation placed a tested edge 0.27 ns after the lead-in's CLK
       pulse, so a setup trial was also a CLK-low pulse narrower than the flop's minimum (0.47 ns
       at ss). Setup with D falling came out 190.8 ps at ss (CLK 0.15 ns, D 0.01 ns), and signoff's
       arcs check found the cell working 30 % short of it.
     - high
     - Every tested edge now comes 1.5 ns after the lead-in's last edge, and each trial checks
       that Q stands at its first level before the edges under test. The same point now gives
       -11.8 ps.
     - signoff's arcs check (setup, hold, recovery, removal and pulse widths at one point, 30 %
       short of each); ``python -m char.checks`` (each constraint kind holds 2 ps past its value
       and fails 2 ps short of it).
   * - L25
     - The request's second pin-swap patch (D and CLK swapped in the flop's stick alone) can't be
       drawn: the compactor checks each device's nets and each pin's net in the stick against the
       netlist, so lvs never sees such a layout.
     - low
     - Two faults in both libraries: the stick-only swap, caught by the compactor's own check
       (``dfrtp_stick_pin_swap``), and the D and CLK labels exchanged in the GDS writer, caught by
       signoff's lvs (``dfrtp_label_swap``).
     - signoff's faults check of both libraries.
   * - L26
     - The extracted flop is slower than its schematic and than the kit's dfrtp_1. CLK-to-Q at
       0.01 ns and 0.5 fF is 425 ps at tt in template B against 281 ps in the kit's Liberty, and
       tau on the extracted cell is 57 to 58 ps at tt against 35 ps on the schematic, which has no
       diffusion capacitance. The sizing comments in the flop's netlist quote the schematic's
       figures.
     - medium
     - None in this change: the topology and sizes were chosen for tau on the schematic. The
       datasheet will state the extracted figures.
     - The Liberty of both libraries; bench ``dfrtp_meta`` (``tau_ratio`` row, ``dfrtp_tau`` and
       ``dfrtp_window`` printed).
   * - L27
     - ngspice stopped one flop run whose stop time left its last step too short ("Timestep too
       small" at exactly 5.785 ns); 5.784 and 5.786 ns ran.
     - low
     - The flop's session takes such a run once more, 1.3 ps longer; any other failure stands.
     - ``tests/test_flop.py`` (a retaken run, and a failure at another time that stands).
   * - L28
     - The first whole signoff run of library B with the flop took about 7 min against its 5 min
       budget (faults 279 s). The flop's Verilog had been rewritten while it ran, so for the D/CLK
       fault signoff ran its logic check once more on a clean copy, whole and on one job (318 s
       for library B under ``--only faults``).
     - low
     - None needed: the budgets stay at 5 min. On a clean clone (``.ci/run`` of f88c526) signoff-a
       took 140 s and signoff-b 179 s, their faults 12 and 31 s. The D/CLK fault is narrowed to the
       flop's Q at tt, which makes its faulted run 4 s.
     - CI's stage table.
   * - L29
     - The metastability bench measures D rising only and takes T_w for D falling as the same.
       T_w comes from stretching the fit of CLK-to-Q out to its nominal value, so another fit range
       moves it by up to 28 % (template B, tt). Its timestep must stay at 2 ps, since 5 ps brings
       the fit's scatter to 1.9 % against its 2 % limit at ss.
     - low
     - None yet. The figures it cuts for time (5 CLK-to-Q points, 24 bisection steps) move tau by
       1 to 2 % and T_w by 13 to 28 % against a deep run, both on the pessimistic side.
     - ``tests/test_dfrtp_bench.py``; bench ``dfrtp_meta``.
   * - L30
     - The flop's removal at ss in template B came out 303.2 ps (CLK 0.15 ns, RESET_B 0.15 ns), and
       the second simulation found the cell capturing a 1 there 1.2 ns after RESET_B's release, a
       race in the master that the trial's window (0.3 ns past Q's reference delay) ended before.
       The characterisation's circuit also held two forcing resistors (1e15 ohm) on M and S for its
       leakage points, which decided such a race the other way.
     - high
     - Every constraint trial now runs 2.5 ns (20 of the slow corner's tau) past its last input
       edge and Q's reference delay, the leakage points take a circuit of their own in the same
       session, and the second simulation tests 2 ps either side of each value, never on it.
     - ``python -m char.checks`` (the removal row of both libraries at both corners);
       ``tests/test_flop.py`` (``test_trial_stops_after_the_push_out_and_a_late_change``).
   * - L31
     - Every GDS was written on a 5 nm database unit. The flow's KLayout merge read the DEF at
       1 nm and then the cells, wrote the block's own shapes five times too large (a 300 um die
       for a 60 um one), and its log said that every cell matched.
     - high
     - Every GDS is written with a user unit of 1 um and a database unit of 1 nm, as the kit's.
       The coordinates stay on the 5 nm grid. Magic's .mag of a cell changes only in its labels'
       text size.
     - ``tests/test_gds.py`` (units read back from a written GDS, the boundary and the VPWR rail's
       top edge in um).
   * - L32
     - sarco_b__tap with no cell on either side left implant islands of 0.46 x 0.38 um (0.175 um2)
       at its VGND and VPWR edges, under n/psdm.10a and n/psdm.10b (0.265 um2). Ten of twelve
       taps in the probe's block stood alone. The abutment check places cells in pairs, and
       sky130A_mr.drc has no implant area rule, so neither saw it.
     - high
     - The edge pieces are 0.58 um tall (nsdm to 0.39, psdm from 3.69). The p+ tap moves up and
       the n+ tap down, each keeping its licons, and the compactor holds the tap's table to the
       area rules, n/psdm.5b, difftap.10 and difftap.11 before it draws the tap.
     - ``tests/test_tap_row.py`` (a lone tap, the tap beside inv_1, and gaps of one to four sites
       closed by fill cells, clean in sky130A_mr.drc and in the two area rules of
       sky130A.lydrc); ``tests/test_compact.py`` (each edge piece 5 nm short fails).
   * - L33
     - The probe left gaps of one to three sites between cells of template B. Each cell's nwell
       stands 0.19 um past its side, so a gap of 0.92 um left 0.54 um of nwell spacing against
       nwell.2a (1.27 um).
     - high
     - sarco_b__fill_1 and sarco_b__fill_4 carry the template's rails, nwell, implants and hvtp
       across a gap, with no device (stick statement ``fill N``, LEF class ``CORE SPACER``).
       Template A keeps the kit's fill cells.
     - ``tests/test_tap_row.py`` (open gaps of one to three sites fail nwell.2a inside the gaps
       alone); signoff's drawn checks of library B.
   * - L34
     - signoff's arcs check simulates nothing of a cell without arcs ("no Liberty arc to
       simulate"), so no signoff check judges conb_1's leakage. Both of its devices conduct with no
       voltage across them and the models carry no gate current, so its operating point gives only
       the simulator's residue (under 1e-16 W, of either sign). The nwell's junction to the
       substrate is in no extracted netlist, so every cell's leakage leaves it out.
     - low
     - A tie's leakage under 1 fW is written as 0. The second calculation starts the operating
       point from a nodeset of the opposite state (HI low, LO high), requires HI high and LO low,
       and sums the gate, junction and GIDL currents of both devices, which must stay under 1 fW
       (at most 0.0007 fW in both libraries, at ss).
     - ``python -m char.checks`` (the conb_1 rows); ``tests/test_tie.py``; signoff's logic check
       of HI and LO at both corners.

5. Findings of the third review
===============================

The third review measured the landed library on main as a new user would. Its findings and what
covers each are listed below (S11 above is its CI cost).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - T1
     - With the system's own PATH, where python3 is 3.13, ``.ci/run`` on a clean clone failed in its
       installs, because hdl21 7.0 does not install under Python 3.13.
     - high
     - Both venvs are made with the Makefile's ``BASE_PYTHON`` (default ``python3.11``), which
       ``.ci/run`` reads from make. ``.ci/run`` installs it and its venv module with apt where they
       are missing, fails with a message where apt cannot, remakes a venv of another Python, and
       adds /usr/local/bin, where the machine's tools lie, to a bare PATH.
     - ``.ci/run`` on a clean clone with ``getconf PATH`` and with the usual PATH (closing note of
       issue 18).
   * - T2
     - Template A's abutment check failed hvtp.1 and hvtp.2 where an lvt cell's shortened hvtp met a
       cell with the kit's full band under a facing row (L17).
     - high
     - Cells with lvt devices carry an hvtp bar across the VPWR edge and a full-height column at
       each side, as L17 gives; lvtn's top is held lvtn.9 under the bar by the template check.
     - ``tests/test_kit_abut.py``; the template tests at the limit and 5 nm past it; signoff's
       abutment check of both libraries.
   * - T3
     - Three changes to the latch's characterisation survived a fault draw (seed 20261221): the
       reset run's stop taken from the offset's drop instead of EQ's rise, the limit on V1 - V2
       with EQ high doubled, and Q's low slew threshold at 40 % of VPWR instead of 20 %.
     - medium
     - Each is a patch under ``tests/faults/`` that a unit test applies to a copy of ``char/``. The
       reset run's end is compared with a hand figure, the residual limit is tried 1 % inside and
       1 % past it, and the deck's thresholds are compared with the Liberty's 20 % and 80 %. Each
       patch was also applied to a copy of library B's characterisation at 8095962 (both latches
       characterised again, the other cells' results kept) and the second calculations run. The
       reset stop and the doubled limit passed them: the first moved two energies by 0.01 fJ, and
       the second left the Liberty byte-identical, since V1 - V2 with EQ high is under 2e-15 V at
       every corner. The 40 % threshold failed 8 transition rows (ratios 0.61 to 0.71).
     - ``tests/test_latch_measures.py``.
   * - T4
     - The latch deck's C and C_c section kept V_S as a vector of the operating point's plot, which
       ``destroy all`` deleted. Both ``alterparam`` lines that should have held V1 and V2 at V_S
       were skipped, the AC run measured the nodes at 0 V (C_tot 8.47 fF instead of 7.88 fF, B,
       ss), and the log reader's error pattern did not match the lines, so the run passed.
     - high
     - V_S is kept in the const plot, as the deck's other carried values are. Every ngspice log
       reader fails on ``error:`` anywhere in a line and on a skipped command. The Liberty files
       did not change, because C and C_c feed only the second calculations and the study's
       checks. The hand tau of the EQ-to-Q second calculation moved (B, rng_eqlatch_1, ss: 231 to
       218 ps), and the study's C_tot + C_c at ss now agrees with the characterisation (ratio
       1.000, from a listed miss at 0.945), so that miss and its pending row were removed.
     - ``tests/test_ngspice_errors.py`` (a mid-line error and a skipped command for each deck);
       ``make study-checks``.
   * - T5
     - ``char/`` imported ``benches/`` (the latch's netlist reader, offset transform and settings)
       and ``study/`` (the reduced sweep, and the interactive session of the flop's runs), and
       ``benches/dfrtp.py`` imported ``char/`` and ``benches/eqlatch.py``, so two imports ran back
       up the tree. The characterisation's fingerprint covered neither ``benches/eqlatch.py`` nor
       ``study/session.py``, and the Makefile's prerequisites of the Liberty left out the first, so
       a change to either could leave stale results standing.
     - medium
     - One SPICE layer, ``sim/``, lies beneath ``char/``, ``benches/`` and ``study/``, which no
       longer import one another. ``sim/spice.py`` holds the netlist reader, deck filling, batch
       runs, the interactive session, the log readers with one error pattern, the kit's corners
       and models and one error class. ``sim/latch.py`` holds the latch's offset transform, node
       capacitance, eq. (2), the latch bench's settings and the latch options. The worker pool of
       the characterisation and the reduced sweep is ``pool/`` (``python -m pool``). ``sim/`` is
       hashed into the fingerprint and is a prerequisite of the Liberty.
     - ``tests/test_layers.py`` reads every module's imports. A full ``make``, ``make char`` and
       ``make study-checks`` of the move (d7133e7) gave Liberty files byte-identical to the build of
       the commit before it (1f9a44d, which rewords only the Liberty's first line). Against the
       build of 4604227, ``checks.md`` of both libraries is byte-identical and the reduced sweep's
       CSVs differ only in the run's name and wall time. ``signoff run`` of both libraries with
       ``--only spec`` printed the same bench figures on 1f9a44d and on d7133e7.
   * - T6
     - rng_dfrtp_1's setup with D rising came out 12 % under the bench's at tt in a second
       simulation. The bench stores the old state with a first CLK pulse, and the second
       simulation, like the characterisation, cleared Q with RESET_B.
     - high
     - After a clear the master switches sooner. On the extracted cell at 10 ps edges the bench's
       setup is 39.8 ps from a captured 0 and 27.6 ps from a clear, so the Liberty's setup_rising
       for D rising was optimistic. Setup and hold runs now start from a state that a CLK pulse
       captured, and the bench's deck states how and why. The setup tables for D rising grew by 8
       to 22 ps (A, tt, 10 ps edges: 33.8 to 45.2 ps). The pulse-width runs (CLK high and low)
       still start from a clear, and whether a captured state moves them was not measured.
     - ``test_setup_and_hold_start_from_a_captured_state``; ``python -m char.checks`` (setup rows).
   * - T7
     - README statements read wider than their conditions: random bits and the erase assume
       nominal devices, EQ's erase time a bare Q, D's capacitance averages two states, two corners.
     - low
     - Words added where each is stated.
     - None: documents only.
   * - T8
     - The README called rng_eqlatch_s's t_d figures EQ to Q; Q moves 0.3 to 0.9 ns later.
     - low
     - The figures are named t_d, and the Liberty's falling_edge arc is named for EQ to Q.
     - None: documents only.
