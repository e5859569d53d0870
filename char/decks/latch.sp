* latch characterisation: @cell@ at @corner@
* ==============================================================================
* latch.sp
* Entropy latch arcs, EQ charge, leakage and erase time
* ==============================================================================
* A positive vos raises inverter 1's input (g1 = v2 + vos/2) and lowers inverter 2's
* (g2 = v1 - vos/2), so V1 falls and Q, which follows V1, resolves to 0.
@models@
.include "@dut@"
.temp @temp_c@
.param vdd_v=@vdd_v@ slew_ps=20 load_ff=1 t0_ns=0.2 e0=1 e1=0 vos_v=0 vos_end=1 t_drop_ns=100
.param ramp_ns={slew_ps*1e-3*@ramp_per_slew@}
.param t_rise_ns=100 e2=0 k0=0 t_rel_ns=0.1 vh1_v=0 vh2_v=0 r_hold=@r_off_ohm@

vsup vpwr 0 {vdd_v}
* EQ: e0 until t0, then a ramp to e1; at t_rise a ramp to e2 (each 0 or 1, times vdd)
veq p_eq 0 pwl(0 {vdd_v*e0} {t0_ns*1e-9} {vdd_v*e0} {(t0_ns+ramp_ns)*1e-9} {vdd_v*e1} {t_rise_ns*1e-9} {vdd_v*e1} {(t_rise_ns+ramp_ns)*1e-9} {vdd_v*e2})
* the offset, in series with the core inverters' gates; after t_drop it goes to vos_end times itself
vos1 g1 v2 pwl(0 {vos_v/2} {t_drop_ns*1e-9} {vos_v/2} {(t_drop_ns+0.1)*1e-9} {vos_end*vos_v/2})
vos2 g2 v1 pwl(0 {-vos_v/2} {t_drop_ns*1e-9} {-vos_v/2} {(t_drop_ns+0.1)*1e-9} {-vos_end*vos_v/2})
cload p_q 0 {load_ff*1e-15}
* Holding branches, as the bench's: rh1, rh2 (r_hold) hold V1 and V2 for the AC run; sh1, sh2
* hold a resolved start while k is 1 and let go at t_rel. 1e15 ohm when off: a femtoamp's leak.
vh1 h1 0 dc {vh1_v} ac 1
vh2 h2 0 dc {vh2_v} ac 0
rh1 v1 h1 {r_hold}
rh2 v2 h2 {r_hold}
sh1 v1 h1 k 0 shold
sh2 v2 h2 k 0 shold
vk k 0 pwl(0 {k0} {t_rel_ns*1e-9} {k0} {(t_rel_ns+0.001)*1e-9} 0)
.model shold sw vt=0.5 vh=0 ron=@r_on_ohm@ roff=@r_off_ohm@
@instance@
.option noinit @options@

.control
set num_threads=1
* carried from point to point in the const plot, which outlasts each destroy: the last trip, the
* first trip of the last row, and V_S from the operating point for the AC hold
let x_vs = 0
let x_trip = 0
let x_row = 0
let x_lo = 0
let x_hi = 0
let x_try = 0
let x_vd = 0
let x_h = 0
let x_w = 0
let x_bad = 0
let x_fail = 0
let x_k = 0
let x_runs = 0
let x_undecided = 0
let x_out = 0
* point begin
echo "point: @id@"
alterparam slew_ps = @slew_ps@
alterparam load_ff = @load_ff@
alterparam t0_ns = @t0_ns@
alterparam e0 = 1
alterparam e1 = 0
alterparam vos_end = 1
let x_runs = 0
let x_undecided = 0
let x_fail = 0
let x_h = @bracket_v@
let x_w = 0
let x_bad = 1
* the bracket about the last trip, widened x4 until its ends decide opposite ways
while x_bad > 0
  let x_bad = 0
  let x_lo = @center@ - x_h
  let x_hi = @center@ + x_h
  alterparam vos_v = $&x_lo
  reset
  tran @tstep_s@ @tbisect_s@ 0 @tmax_s@
  let x_runs = x_runs + 1
  let m_vdw = v(v1)-v(v2)
  meas tran x_vd find m_vdw at=@tdecide_s@
  * the lower end must leave V1 high (Q = 0), the upper end V1 low (Q = 1)
  if x_vd < 0
    let x_bad = 1
  end
  destroy all
  alterparam vos_v = $&x_hi
  reset
  tran @tstep_s@ @tbisect_s@ 0 @tmax_s@
  let x_runs = x_runs + 1
  let m_vdw = v(v1)-v(v2)
  meas tran x_vd find m_vdw at=@tdecide_s@
  if x_vd > 0
    let x_bad = 1
  end
  destroy all
  if x_bad > 0
    let x_h = x_h*4
    let x_w = x_w + 1
    if x_w > @widen_max@
      let x_bad = 0
      let x_fail = 1
    end
  end
end
* bisection to the stated resolution; at most @steps_max@ steps
let x_k = 0
while x_hi - x_lo > @resolution_v@
  if x_k >= @steps_max@
    let x_fail = 1
    break
  end
  let x_try = (x_lo + x_hi)/2
  alterparam vos_v = $&x_try
  reset
  tran @tstep_s@ @tbisect_s@ 0 @tmax_s@
  let x_runs = x_runs + 1
  let m_vdw = v(v1)-v(v2)
  meas tran x_vd find m_vdw at=@tdecide_s@
  if abs(x_vd) < @decided_v@
    let x_undecided = x_undecided + 1
  end
  if x_vd < 0
    let x_hi = x_try
  else
    let x_lo = x_try
  end
  destroy all
  let x_k = x_k + 1
end
let x_trip = (x_lo + x_hi)/2
@row_keep@
echo "raw: @id@ trip_v = $&x_trip"
echo "raw: @id@ widened = $&x_w"
echo "raw: @id@ failed = $&x_fail"
echo "raw: @id@ undecided = $&x_undecided"
* decision: Q leaves its level with EQ high, dv past the trip on the side that moves it
let x_try = x_trip + @dec_dv_v@
alterparam vos_v = $&x_try
reset
tran @tstep_s@ @tstop_s@ 0 @tmax_s@
let x_runs = x_runs + 1
meas tran x_q0 find v(p_q) at=@t0_s@
meas tran x_qe find v(p_q) at=@tend_s@
meas tran x_t50 when v(p_q)=@v_mid@ @dec_edge@=last td=@t0_s@
meas tran x_t80 when v(p_q)=@v_hi@ @dec_edge@=last td=@t0_s@
meas tran x_t20 when v(p_q)=@v_lo@ @dec_edge@=last td=@t0_s@
meas tran x_qs integ i(vsup) from=@t0_s@ to=@tstop_s@
let m_vdw = v(v1)-v(v2)
meas tran x_vdd find m_vdw at=@tdecide_s@
let m_ad = abs(m_vdw)
meas tran x_td when m_ad=@v_decided@ rise=last td=@t0_s@
echo "raw: @id@ dec_q0 = $&x_q0"
echo "raw: @id@ dec_end = $&x_qe"
echo "raw: @id@ dec_t50 = $&x_t50"
echo "raw: @id@ dec_t80 = $&x_t80"
echo "raw: @id@ dec_t20 = $&x_t20"
echo "raw: @id@ dec_charge = $&x_qs"
echo "raw: @id@ dec_vd = $&x_vdd"
echo "raw: @id@ dec_td = $&x_td"
destroy all
* reset: the offset forces the other level and is dropped, then EQ rises and Q returns
alterparam vos_v = @reset_offset_v@
alterparam vos_end = 0
alterparam t_drop_ns = @reset_drop_ns@
alterparam t_rise_ns = @reset_rise_ns@
alterparam e2 = 1
reset
tran @tstep_s@ @rstop_s@ 0 @tmax_s@
let x_runs = x_runs + 1
meas tran x_q0 find v(p_q) at=@rise_s@
meas tran x_qe find v(p_q) at=@rend_s@
meas tran x_t50 when v(p_q)=@v_mid@ @rst_edge@=last td=@rise_s@
meas tran x_t80 when v(p_q)=@v_hi@ @rst_edge@=last td=@rise_s@
meas tran x_t20 when v(p_q)=@v_lo@ @rst_edge@=last td=@rise_s@
meas tran x_qs integ i(vsup) from=@rise_s@ to=@rstop_s@
echo "raw: @id@ rst_q0 = $&x_q0"
echo "raw: @id@ rst_end = $&x_qe"
echo "raw: @id@ rst_t50 = $&x_t50"
echo "raw: @id@ rst_t80 = $&x_t80"
echo "raw: @id@ rst_t20 = $&x_t20"
echo "raw: @id@ rst_charge = $&x_qs"
destroy all
alterparam vos_end = 1
alterparam t_drop_ns = 100
alterparam t_rise_ns = 100
alterparam e2 = 0
echo "raw: @id@ runs = $&x_runs"
* point end
* EQ's charge: one run at the capacitance edge, EQ falling under the forced offset, the offset
* dropped once the latch has resolved, then EQ rising; each edge's charge less the standing current
echo "point: cap"
alterparam slew_ps = @cap_slew_ps@
alterparam load_ff = @cap_load_ff@
alterparam t0_ns = @t0_ns@
alterparam vos_v = -@cap_offset_v@
alterparam vos_end = 0
alterparam t_drop_ns = @cap_drop_ns@
alterparam t_rise_ns = @cap_rise_ns@
alterparam e2 = 1
reset
tran @tstep_s@ @cap_stop_s@ 0 @tmax_s@
meas tran x_qf integ i(veq) from=@t0_s@ to=@cap_fall_end_s@
meas tran x_if find i(veq) at=@cap_fall_end_s@
meas tran x_qr integ i(veq) from=@cap_rise_s@ to=@cap_rise_end_s@
meas tran x_ir find i(veq) at=@cap_rise_end_s@
meas tran x_q1 find v(p_q) at=@cap_fall_end_s@
echo "raw: cap q_fall = $&x_qf"
echo "raw: cap i_fall = $&x_if"
echo "raw: cap q_rise = $&x_qr"
echo "raw: cap i_rise = $&x_ir"
echo "raw: cap q_resolved = $&x_q1"
destroy all
* the operating point with EQ high, no offset: V_S and the core inverter's G_m and g_o
echo "point: op"
alterparam vos_v = 0
alterparam vos_end = 1
alterparam t_drop_ns = 100
alterparam t_rise_ns = 100
alterparam e0 = 1
alterparam e1 = 1
alterparam e2 = 1
reset
op
let x_out = v(v1)
echo "raw: op vs_v = $&x_out"
let x_out = v(v1)-v(v2)
echo "raw: op vd_eq_v = $&x_out"
let x_out = @gm_sum@
echo "raw: op gm_s = $&x_out"
let x_out = @gds_sum@
echo "raw: op gds_s = $&x_out"
let x_out = -i(vsup)*@vdd_v@
echo "raw: op eq_high_w = $&x_out"
let x_vs = v(v1)
destroy all
* C and Cc: V1 and V2 held at V_S, EQ low, AC 1 on V1 alone (as the bench)
echo "point: ac"
alterparam e0 = 0
alterparam e1 = 0
alterparam e2 = 0
alterparam r_hold = @r_on_ohm@
alterparam vh1_v = $&x_vs
alterparam vh2_v = $&x_vs
reset
ac lin 1 @f_ac_hz@ @f_ac_hz@
let m_w = 2*pi*real(frequency)
let x_out = -imag(i(vh1))/m_w
echo "raw: ac ctot_f = $&x_out"
let x_out = imag(i(vh2))/m_w
echo "raw: ac cc_f = $&x_out"
let x_out = mag(v(v1))
echo "raw: ac v1 = $&x_out"
let x_out = mag(v(v2))
echo "raw: ac v2 = $&x_out"
destroy all
* the EQ high time that erases the last bit, as the bench: from V1 high (a), then V1 low (b),
* held and let go at t_rel; EQ rises at t_rise; the last time |V1 - V2| falls through res_max
alterparam r_hold = @r_off_ohm@
alterparam slew_ps = @eq_slew_ps@
alterparam load_ff = 0
alterparam t_rise_ns = @eq_rise_ns@
alterparam t_rel_ns = @eq_rel_ns@
alterparam k0 = 1
alterparam e0 = 0
alterparam e1 = 0
alterparam e2 = 1
alterparam vos_v = 0
* erase begin
echo "point: erase_@side@"
alterparam vh1_v = @vh1_v@
alterparam vh2_v = @vh2_v@
reset
tran @eq_tmax_s@ @eq_stop_s@ 0 @eq_tmax_s@
let m_res = abs(v(v1)-v(v2))
let m_vdw = v(v1)-v(v2)
meas tran x_held find m_vdw at=@eq_rise_s@
meas tran x_last find m_res at=@eq_last_s@
echo "raw: erase_@side@ held_v = $&x_held"
echo "raw: erase_@side@ last_v = $&x_last"
if x_last < @res_max_v@
  meas tran x_ts when m_res=@res_max_v@ fall=last
  echo "raw: erase_@side@ settle_s = $&x_ts"
end
destroy all
* erase end
* leakage: EQ high (the operating point above holds both nodes at V_S), and each resolved state
* after EQ falls under the forced offset, which is then dropped, read once all has settled; gmin is
* set after each reset, which restores the deck's options
alterparam k0 = 0
alterparam load_ff = @cap_load_ff@
alterparam slew_ps = @cap_slew_ps@
alterparam t_rise_ns = 100
alterparam e0 = 1
alterparam e1 = 1
alterparam e2 = 1
alterparam vos_v = 0
echo "point: leak_eq"
reset
option gmin=@leak_gmin@
op
let x_out = -i(vsup)*@vdd_v@
echo "raw: leak_eq w = $&x_out"
destroy all
alterparam e1 = 0
alterparam e2 = 0
alterparam vos_end = 0
alterparam t_drop_ns = @cap_drop_ns@
* leak begin
echo "point: leak_@side@"
alterparam vos_v = @offset_v@
reset
option gmin=@leak_gmin@
tran @tstep_s@ @leak_stop_s@ 0 @leak_tmax_s@
meas tran x_i find i(vsup) at=@leak_stop_s@
meas tran x_q find v(p_q) at=@leak_stop_s@
let x_out = -x_i*@vdd_v@
echo "raw: leak_@side@ w = $&x_out"
echo "raw: leak_@side@ q_v = $&x_q"
destroy all
* leak end
quit
.endc
.end
