* logic characterisation: @cell@ at @corner@
* ==============================================================================
* logic.sp
* NLDM delay, transition, energy, pin charge and leakage
* ==============================================================================
* Each charge runs from an edge's start to the end of its window, just before the next edge's
* first corner where the currents jump, less the current still flowing there (leakage).
@models@
.include "@netlist@"
.temp @temp_c@
.param vdd_v=@vdd_v@ slew_ps=100 load_ff=1 t1_ns=@t_start_ns@ window_ns=2
.param ramp_ns={slew_ps*1e-3*@ramp_per_slew@}
.param t2_ns={t1_ns+ramp_ns+window_ns}
.param tend_ns={t2_ns+ramp_ns+window_ns}
@level_params@

vvpwr vpwr 0 {vdd_v}
vvpb vpb 0 {vdd_v}
vvgnd vgnd 0 0
vvnb vnb 0 0
@sources@
xdut @ports@ @cell@
vload @out@ load_node 0
cload load_node 0 {load_ff*1e-15}
.option noinit @options@

.control
set num_threads=1
* point begin
echo "point: @id@"
alterparam slew_ps = @slew_ps@
alterparam load_ff = @load_ff@
alterparam window_ns = @window_ns@
@alter_levels@
reset
tran @tstep_s@ @tstop_s@ 0 @tmax_s@
* edge 1: the moved input rises at t1
meas tran x_d1 when v(@out@)=@v_mid@ @dir1@=1 td=@t1_s@
meas tran x_lo1 when v(@out@)=@v_lo@ @dir1@=1 td=@t1_s@
meas tran x_hi1 when v(@out@)=@v_hi@ @dir1@=1 td=@t1_s@
meas tran x_end1 find v(@out@) at=@e1_s@
meas tran x_qp1 integ i(vvpwr) from=@t1_s@ to=@e1_s@
meas tran x_ip1 find i(vvpwr) at=@e1_s@
meas tran x_qb1 integ i(vvpb) from=@t1_s@ to=@e1_s@
meas tran x_ib1 find i(vvpb) at=@e1_s@
meas tran x_ql1 integ i(vload) from=@t1_s@ to=@e1_s@
meas tran x_qi1 integ i(@vin@) from=@t1_s@ to=@e1_s@
meas tran x_ii1 find i(@vin@) at=@e1_s@
* edge 2: it falls at t2
meas tran x_d2 when v(@out@)=@v_mid@ @dir2@=1 td=@t2_s@
meas tran x_lo2 when v(@out@)=@v_lo@ @dir2@=1 td=@t2_s@
meas tran x_hi2 when v(@out@)=@v_hi@ @dir2@=1 td=@t2_s@
meas tran x_end2 find v(@out@) at=@e2_s@
meas tran x_qp2 integ i(vvpwr) from=@t2_s@ to=@e2_s@
meas tran x_ip2 find i(vvpwr) at=@e2_s@
meas tran x_qb2 integ i(vvpb) from=@t2_s@ to=@e2_s@
meas tran x_ib2 find i(vvpb) at=@e2_s@
meas tran x_ql2 integ i(vload) from=@t2_s@ to=@e2_s@
meas tran x_qi2 integ i(@vin@) from=@t2_s@ to=@e2_s@
meas tran x_ii2 find i(@vin@) at=@e2_s@
echo "raw: @id@ d1 = $&x_d1"
echo "raw: @id@ lo1 = $&x_lo1"
echo "raw: @id@ hi1 = $&x_hi1"
echo "raw: @id@ end1 = $&x_end1"
echo "raw: @id@ qp1 = $&x_qp1"
echo "raw: @id@ ip1 = $&x_ip1"
echo "raw: @id@ qb1 = $&x_qb1"
echo "raw: @id@ ib1 = $&x_ib1"
echo "raw: @id@ ql1 = $&x_ql1"
echo "raw: @id@ qi1 = $&x_qi1"
echo "raw: @id@ ii1 = $&x_ii1"
echo "raw: @id@ d2 = $&x_d2"
echo "raw: @id@ lo2 = $&x_lo2"
echo "raw: @id@ hi2 = $&x_hi2"
echo "raw: @id@ end2 = $&x_end2"
echo "raw: @id@ qp2 = $&x_qp2"
echo "raw: @id@ ip2 = $&x_ip2"
echo "raw: @id@ qb2 = $&x_qb2"
echo "raw: @id@ ib2 = $&x_ib2"
echo "raw: @id@ ql2 = $&x_ql2"
echo "raw: @id@ qi2 = $&x_qi2"
echo "raw: @id@ ii2 = $&x_ii2"
destroy all
* point end
* leakage: the operating point of each input state, at a small gmin (after reset, which restores
* the deck's options)
* state begin
echo "point: @id@"
@alter_levels@
reset
option gmin=@leak_gmin@
op
let x_pw = -@vdd_v@*(i(vvpwr)+i(vvpb))
let x_out = v(@out@)
echo "raw: @id@ leak_w = $&x_pw"
echo "raw: @id@ out_v = $&x_out"
destroy all
* state end
quit
.endc
.end
