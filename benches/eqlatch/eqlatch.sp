* eqlatch: the entropy latch bench at corner @corner@, one ngspice session (benches/eqlatch.py)
* ==============================================================================
* eqlatch.sp
* Deck of the entropy latch bench, filled per corner
* ==============================================================================
.include "@header@"
.include "@dut@"
.param vdd_v=@vdd_v@ vos_big_mv=@vos_big_mv@ ctest_ff=@ctest_ff@ tf_ps=@tf_ps@ tr_ps=@tr_ps@
.param t_fall_ns=@t_fall_ns@ t_out0_ps=@t_out0_ps@ t_decide_ns=@t_decide_ns@ tstop_ns=@tstop_ns@
.param bis_lo_mv=@bis_lo_mv@ bis_hi_mv=@bis_hi_mv@ n_bisect=@n_bisect@ f_ac_hz=@f_ac_hz@
.param t_rel_ns=@t_rel_ns@ t_rise_ns=@t_rise_ns@ eq_high_ns=@eq_high_ns@ eq_long_ns=@eq_long_ns@
.param res_max_uv=@res_max_uv@ tmax_ps=@tmax_ps@

vsup vpwr 0 {vdd_v}
veq eq 0 dc 0 pulse(0 0 0 1p 1p 1 2)
* Offsets in series with the core gates (g1, g2)
* vos > 0 raises inverter 1's input (g1 = v2 + vos/2) and lowers inverter 2's (g2 = v1 - vos/2),
* so that V1 falls and Q, which follows V1, resolves to 0.
vos1 g1 v2 dc 0
vos2 g2 v1 dc 0
ctest v2 0 0

* Holding branches
* rh1 and rh2 (1e-3 ohm when on) hold V1 and V2 for the DC transfer and the AC run, where
* ngspice's switch reads off. sh1 and sh2 hold a start in a transient and let go at a stated
* time. Off is 1e15 ohm, a leak of a femtoamp, far under the latch's currents.
vh1 h1 0 dc 0 ac 1
vh2 h2 0 dc 0 ac 0
rh1 v1 h1 {r_off_ohm}
rh2 v2 h2 {r_off_ohm}
sh1 v1 h1 k 0 shold
sh2 v2 h2 k 0 shold
vk k 0 dc 0 pulse(0 0 0 1p 1p 1 2)
.param r_on_ohm=@r_on_ohm@ r_off_ohm=@r_off_ohm@
.model shold sw vt=0.5 vh=0 ron={r_on_ohm} roff={r_off_ohm}

* Q is left unloaded like QD, because a load on Q alone would add an offset of the bench's own.
@instance@

.control
set num_threads=1
* Results are kept in the const plot, which outlasts every analysis and destroy.
let x_vs = 0
let x_vout0 = 0
let x_lo = 0
let x_hi = 0
let x_try = 0
let x_vd = 0
let x_k = 0
let x_case = 0
let x_ct = 0
let x_undecided = 0
let x_bad_bracket = 0
let x_out = 0
let x_trip = vector(4)

* V_S of inverter 1 from its DC transfer
* V2 is held through rh2, V1 is free and EQ is low. meq carries no current where V1 = V2, so it
* does not move the crossing.
alter rh2 resistance = @r_on_ohm@
dc vh2 0 @vdd_v@ @dc_coarse_v@
meas dc m_vs find v(v2) when v(v1)=v(v2)
let x_vs = m_vs
let x_lo = x_vs - @dc_span_v@
let x_hi = x_vs + @dc_span_v@
dc vh2 $&x_lo $&x_hi @dc_fine_v@
meas dc m_vs find v(v2) when v(v1)=v(v2)
let x_vs = m_vs
echo "raw: vs_v = $&x_vs"
destroy all

* C and Cc at the operating point
* V1 and V2 are held at V_S with EQ low and AC 1 on V1 alone. -Im(i(vh1))/w is all of V1's
* capacitance, and Im(i(vh2))/w is the part that couples to V2.
alter rh1 resistance = @r_on_ohm@
alter vh1 dc = x_vs
alter vh2 dc = x_vs
ac lin 1 @f_ac_hz@ @f_ac_hz@
let m_w = 2*pi*real(frequency)
let x_out = -imag(i(vh1))/m_w
echo "raw: ctot_f = $&x_out"
let x_out = imag(i(vh2))/m_w
echo "raw: cc_f = $&x_out"
* Holding check, V1 moves by 1 and V2 not at all
let x_out = mag(v(v1))
echo "raw: ac_v1 = $&x_out"
let x_out = mag(v(v2))
echo "raw: ac_v2 = $&x_out"
destroy all
alter rh1 resistance = @r_off_ohm@
alter rh2 resistance = @r_off_ohm@
alter vh1 dc = 0
alter vh2 dc = 0

* V_out0, the common mode t_out0 after the falling EQ reaches 0 V
alter @veq[pulse] = [ @vdd_v@ 0 @t_fall_s@ @tf_s@ @tf_s@ 1 2 ]
tran @tmax_s@ @tstop_s@ 0 @tmax_s@
let m_cm = (v(v1)+v(v2))/2
meas tran m_vout0 find m_cm at=@t_out0_s@
let x_vout0 = m_vout0
echo "raw: vout0_v = $&x_vout0"
let m_vdw = v(v1)-v(v2)
meas tran m_vd_out0 find m_vdw at=@t_out0_s@
echo "raw: vd_out0_v = $&m_vd_out0"
* Operating point with EQ high, where every EQ-start decision begins
meas tran m_vd_eq find m_vdw at=0
echo "raw: vd_eq_v = $&m_vd_eq"
destroy all

* Large offset of each sign, Q read at t_decide
alter vos1 dc = @vos_big_half_v@
alter vos2 dc = -@vos_big_half_v@
tran @tmax_s@ @tstop_s@ 0 @tmax_s@
meas tran m_q find v(q) at=@t_decide_s@
echo "raw: q_pos_v = $&m_q"
destroy all
alter vos1 dc = -@vos_big_half_v@
alter vos2 dc = @vos_big_half_v@
tran @tmax_s@ @tstop_s@ 0 @tmax_s@
meas tran m_q find v(q) at=@t_decide_s@
echo "raw: q_neg_v = $&m_q"
destroy all

* Trip offsets by bisection without noise, n_bisect steps after the two bounds
* The four cases are:
*   0  EQ start
*   1  EQ start with ctest on V2
*   2  held start (V1 = V2 = V_out0, let go when EQ would reach 0 V, EQ low throughout)
*   3  held start with ctest
* A decision is the sign of V1 - V2 at t_decide, and one nearer zero than decided_mv counts
* as undecided.
let x_case = 0
while x_case < 4
  let x_ct = 0
  if x_case = 1
    let x_ct = @ctest_f@
  end
  if x_case = 3
    let x_ct = @ctest_f@
  end
  alter ctest c = x_ct
  if x_case < 2
    alter @veq[pulse] = [ @vdd_v@ 0 @t_fall_s@ @tf_s@ @tf_s@ 1 2 ]
    alter @vk[pulse] = [ 0 0 0 1e-12 1e-12 1 2 ]
    alter vh1 dc = 0
    alter vh2 dc = 0
  else
    alter @veq[pulse] = [ 0 0 0 1e-12 1e-12 1 2 ]
    alter @vk[pulse] = [ 1 0 @t_held_s@ 1e-12 1e-12 1 2 ]
    alter vh1 dc = x_vout0
    alter vh2 dc = x_vout0
  end
  let x_lo = @bis_lo_v@
  let x_hi = @bis_hi_v@
  let x_k = 0
  while x_k < @n_bisect@ + 2
    let x_try = (x_lo + x_hi)/2
    if x_k = 0
      let x_try = x_lo
    end
    if x_k = 1
      let x_try = x_hi
    end
    alter vos1 dc = x_try/2
    alter vos2 dc = -x_try/2
    tran @tmax_s@ @tstop_s@ 0 @tmax_s@
    let m_vdw = v(v1)-v(v2)
    meas tran m_vd find m_vdw at=@t_decide_s@
    let x_vd = m_vd
    if abs(x_vd) < @decided_v@
      let x_undecided = x_undecided + 1
    end
    * The lower bound must leave V1 high (Q = 0) and the upper bound V1 low (Q = 1).
    if x_k = 0
      if x_vd < 0
        let x_bad_bracket = x_bad_bracket + 1
      end
    end
    if x_k = 1
      if x_vd > 0
        let x_bad_bracket = x_bad_bracket + 1
      end
    end
    if x_k > 1
      if x_vd < 0
        let x_hi = x_try
      else
        let x_lo = x_try
      end
    end
    destroy all
    let x_k = x_k + 1
  end
  let x_trip[x_case] = (x_lo + x_hi)/2
  let x_case = x_case + 1
end
let x_out = x_trip[0]
echo "raw: trip_v = $&x_out"
let x_out = x_trip[1]
echo "raw: trip_test_v = $&x_out"
let x_out = x_trip[2]
echo "raw: trip_held_v = $&x_out"
let x_out = x_trip[3]
echo "raw: trip_held_test_v = $&x_out"
echo "raw: undecided = $&x_undecided"
echo "raw: bad_bracket = $&x_bad_bracket"

* Equalisation from each resolved state
* V1 and V2 are held at (vdd, 0), then at (0, vdd), and let go at t_rel. EQ rises at t_rise in
* tr and stays high for eq_long. One long pulse serves every EQ length T, since nothing before
* EQ falls depends on when it falls. The residual for T is |V1 - V2| at t_rise + tr + T.
alter vos1 dc = 0
alter vos2 dc = 0
alter ctest c = 0
alter @vk[pulse] = [ 1 0 @t_rel_s@ 1e-12 1e-12 1 2 ]
alter @veq[pulse] = [ 0 @vdd_v@ @t_rise_s@ @tr_s@ @tr_s@ 1 2 ]
alter vh1 dc = @vdd_v@
alter vh2 dc = 0
tran @tmax_s@ @tstop_res_s@ 0 @tmax_s@
let m_vdw = v(v1)-v(v2)
let m_res = abs(m_vdw)
meas tran m_held find m_vdw at=@t_rise_s@
meas tran m_res_end find m_res at=@t_eq_end_s@
meas tran m_res_last find m_res at=@t_res_last_s@
echo "raw: held_a_v = $&m_held"
echo "raw: res_a_v = $&m_res_end"
echo "raw: res_last_a_v = $&m_res_last"
* No settling time for a residual that stays over res_max (the bench reports it)
if m_res_last < @res_max_v@
  meas tran m_t_settle when m_res=@res_max_v@ fall=last
  echo "raw: t_settle_a_s = $&m_t_settle"
end
destroy all
alter vh1 dc = 0
alter vh2 dc = @vdd_v@
tran @tmax_s@ @tstop_res_s@ 0 @tmax_s@
let m_vdw = v(v1)-v(v2)
let m_res = abs(m_vdw)
meas tran m_held find m_vdw at=@t_rise_s@
meas tran m_res_end find m_res at=@t_eq_end_s@
meas tran m_res_last find m_res at=@t_res_last_s@
echo "raw: held_b_v = $&m_held"
echo "raw: res_b_v = $&m_res_end"
echo "raw: res_last_b_v = $&m_res_last"
* No settling time for a residual that stays over res_max (the bench reports it)
if m_res_last < @res_max_v@
  meas tran m_t_settle when m_res=@res_max_v@ fall=last
  echo "raw: t_settle_b_s = $&m_t_settle"
end
destroy all
echo "raw: done = 1"
.endc
.end
