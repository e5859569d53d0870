* ==============================================================================
* latch_check.sp
* Latch second simulation, both runs written out
* ==============================================================================
* Appended to the characterisation deck's head, so that the circuit, the sources and the
* options are the ones the table point was run with.
set wr_singlescale
set wr_vecnames
alterparam slew_ps = @slew_ps@
alterparam load_ff = @load_ff@
alterparam vos_v = @vos_v@
reset
tran @tstep_s@ @tstop_s@ 0 @tmax_s@
wrdata @dec_waves@ v(p_eq) v(p_q) i(vsup) i(veq)
destroy all

* reset from the level that the decision left
alterparam vos_v = @reset_offset_v@
alterparam vos_end = 0
alterparam t_drop_ns = @reset_drop_ns@
alterparam t_rise_ns = @reset_rise_ns@
alterparam e2 = 1
reset
tran @tstep_s@ @rstop_s@ 0 @tmax_s@
wrdata @rst_waves@ v(p_eq) v(p_q) i(vsup) i(veq)
destroy all
quit
.endc
.end
