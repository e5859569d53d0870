* dfrtp: schematic testbench of the capture flop @cell@ at @corner@ (benches/dfrtp.py)
* ==============================================================================
* dfrtp.sp
* Function, timing and regeneration of rng_dfrtp_1
* ==============================================================================
@models@
.include "@dut@"
.temp @temp_c@
.param vdd_v=@vdd_v@ load_ff=@load_ff@ ramp_ps=@ramp_ps@
.param vhalf={vdd_v/2} ramp={ramp_ps*1e-12}
.option @options@

* ------------------------------------------------------------------------------
* Function sequence
* ------------------------------------------------------------------------------
* CLK rises at 2, 6, 10, 14 and 18 ns. D toggles while CLK is high (3 to 3.6 ns) and low (4.5 to
* 5 ns), and it differs from Q when CLK falls at 4 ns. RESET_B clears Q with CLK high (11.2 to
* 11.7 ns) and with CLK low (16.3 to 16.9 ns).
vpwr vpwr 0 {vdd_v}
vclk clk 0 pulse(0 {vdd_v} {2n-ramp/2} {ramp} {ramp} {2n-ramp} 4n)
vd d 0 pwl(0 0 {1.5n-ramp/2} 0 {1.5n+ramp/2} {vdd_v}
+ {3n-ramp/2} {vdd_v} {3n+ramp/2} 0 {3.3n-ramp/2} 0 {3.3n+ramp/2} {vdd_v}
+ {3.6n-ramp/2} {vdd_v} {3.6n+ramp/2} 0 {4.5n-ramp/2} 0 {4.5n+ramp/2} {vdd_v}
+ {5n-ramp/2} {vdd_v} {5n+ramp/2} 0 {8.5n-ramp/2} 0 {8.5n+ramp/2} {vdd_v})
vrb reset_b 0 pwl(0 0 {0.5n-ramp/2} 0 {0.5n+ramp/2} {vdd_v}
+ {11.2n-ramp/2} {vdd_v} {11.2n+ramp/2} 0 {11.7n-ramp/2} 0 {11.7n+ramp/2} {vdd_v}
+ {16.3n-ramp/2} {vdd_v} {16.3n+ramp/2} 0 {16.9n-ramp/2} 0 {16.9n+ramp/2} {vdd_v})
xdut clk d reset_b 0 0 vpwr vpwr q @cell@
cload q 0 {load_ff*1e-15}

* Checks
.meas tran f_q_reset_max_v max v(q) from=0.3n to=1.9n
.meas tran f_q_cap1_v find v(q) at=3n
.meas tran f_tcq_rise_s trig v(clk) val=vhalf rise=1 targ v(q) val=vhalf rise=1 td=1.9n
.meas tran f_q_held_min_v min v(q) from=2.9n to=5.95n
.meas tran f_q_cap0_v find v(q) at=7.5n
.meas tran f_tcq_fall_s trig v(clk) val=vhalf rise=2 targ v(q) val=vhalf fall=1 td=5.9n
.meas tran f_q_cap1b_v find v(q) at=11n
.meas tran f_trq_high_s trig v(reset_b) val=vhalf fall=1 targ v(q) val=vhalf fall=1 td=11.1n
.meas tran f_q_clr_high_max_v max v(q) from=11.8n to=13.95n
.meas tran f_q_cap1c_v find v(q) at=15n
.meas tran f_trq_low_s trig v(reset_b) val=vhalf fall=2 targ v(q) val=vhalf fall=1 td=16.2n
.meas tran f_q_clr_low_max_v max v(q) from=16.8n to=17.95n
.meas tran f_q_cap1d_v find v(q) at=19n

.control
set num_threads=1
* Results live in the const plot, which outlasts every analysis and destroy
let x_short = 0
let x_n = 0
let x_r = 0
let x_k = 0
let x_j = 0
let x_lo = 0
let x_hi = 0
let x_sep = 0
let x_del = 0
let x_t = 0
let x_cap = 0
let x_ok = 0
let x_nom = 0
let x_vm = 0
let x_vmb = 0
let x_gm_fwd = 0
let x_gm_fb = 0
let x_y11_re = 0
let x_y11_im = 0
let x_y21_re = 0
let x_y21_im = 0
let x_y12_re = 0
let x_y12_im = 0
let x_y22_re = 0
let x_y22_im = 0

tran @tstep_s@ @tstop_f_s@ 0 @tmax_s@
let x_n = length(time)
if time[x_n - 1] lt @tstop_f_s@ * 0.9999
  let x_short = x_short + 1
end
destroy all

* ------------------------------------------------------------------------------
* Timing and regeneration
* ------------------------------------------------------------------------------
* These runs use the circuit of timing.sp, because the .meas lines above would run, and fail,
* after each of them.
source timing.sp

* CLK-to-Q far from the setup point, and the setup point: the least D-to-CLK separation at which
* CLK-to-Q stays within setup_pct of it. Captured is Q past VPWR/2 on D's new side at t_read.
foreach x_rise 1 0
  let x_r = $x_rise
  alter vrise dc = x_r
  alter vsep dc = @far_ps@
  tran @tstep_s@ @tstop_t_s@ 0 @tmax_s@
  let x_n = length(time)
  if time[x_n - 1] lt @tstop_t_s@ * 0.9999
    let x_short = x_short + 1
  end
  meas tran m_tq when v(q)=@vhalf_v@ cross=1 td=@t_clk_s@
  let x_nom = m_tq - @t_clk_s@
  echo "raw: tcq_far_$x_rise = $&x_nom"
  destroy all
  let x_lo = @sep_lo_ps@
  let x_hi = @far_ps@
  let x_k = 0
  while x_k lt @n_setup@
    let x_sep = (x_lo + x_hi) / 2
    alter vsep dc = x_sep
    tran @tstep_s@ @tstop_t_s@ 0 @tmax_s@
    let x_n = length(time)
    if time[x_n - 1] lt @tstop_t_s@ * 0.9999
      let x_short = x_short + 1
    end
    meas tran m_vq find v(q) at=@t_read_s@
    let x_cap = x_r * (m_vq gt @vhalf_v@) + (1 - x_r) * (m_vq lt @vhalf_v@)
    let x_ok = 0
    if x_cap gt 0.5
      meas tran m_tq when v(q)=@vhalf_v@ cross=1 td=@t_clk_s@
      let x_t = m_tq - @t_clk_s@
      let x_ok = x_t lt x_nom * (1 + @setup_pct@ / 100)
    end
    if x_ok gt 0.5
      let x_hi = x_sep
    else
      let x_lo = x_sep
    end
    destroy all
    let x_k = x_k + 1
  end
  echo "raw: setup_ps_$x_rise = $&x_hi"
end

* The metastable point: bisection on the separation, D rising, between no capture and capture
alter vrise dc = 1
let x_lo = @sep_lo_ps@
let x_hi = @sep_hi_ps@
let x_k = 0
while x_k lt @n_meta@
  let x_sep = (x_lo + x_hi) / 2
  alter vsep dc = x_sep
  tran @tstep_s@ @tstop_t_s@ 0 @tmax_s@
  let x_n = length(time)
  if time[x_n - 1] lt @tstop_t_s@ * 0.9999
    let x_short = x_short + 1
  end
  meas tran m_vq find v(q) at=@t_read_s@
  if m_vq gt @vhalf_v@
    let x_hi = x_sep
  else
    let x_lo = x_sep
  end
  destroy all
  let x_k = x_k + 1
end
let x_t = x_hi - x_lo
echo "raw: sep_meta_ps = $&x_hi"
echo "raw: sep_meta_width_ps = $&x_t"

* CLK-to-Q at separations del_ps past the metastable point, on the capturing side
let x_j = 0
while x_j lt @n_tau@
  let x_del = @del_max_ps@ * 10 ^ (-x_j / @tau_per_decade@)
  let x_sep = x_hi + x_del
  alter vsep dc = x_sep
  tran @tstep_s@ @tstop_t_s@ 0 @tmax_s@
  let x_n = length(time)
  if time[x_n - 1] lt @tstop_t_s@ * 0.9999
    let x_short = x_short + 1
  end
  meas tran m_vq find v(q) at=@t_read_s@
  let x_t = -1
  if m_vq gt @vhalf_v@
    meas tran m_tq when v(q)=@vhalf_v@ cross=1 td=@t_clk_s@
    let x_t = m_tq - @t_clk_s@
  end
  echo "raw: del_ps_$&x_j = $&x_del"
  echo "raw: tcq_s_$&x_j = $&x_t"
  destroy all
  let x_j = x_j + 1
end

* Master loop at its metastable point with CLK high: M is swept for the point where the loop draws
* no current, and MB takes its value there. G_m is gm_n + gm_p of the pair that drives each node.
* With MB held as well, one AC volt on each node in turn gives the two-node admittance matrix
* (y11, y21 for M driven, y12, y22 for MB driven).
dc vm @dc_lo_v@ @dc_hi_v@ @dc_step_v@
meas dc m_vm when i(vm)=0 cross=1
let x_vm = m_vm
destroy all
alter vm dc = x_vm
op
let x_vmb = v(xop.mb)
let x_gm_fwd = @gm_fwd@
let x_gm_fb = @gm_fb@
destroy all
alter vmb dc = x_vmb
alter rmb resistance = @r_on_ohm@
alter vm ac = 1
ac lin 1 @f_ac_hz@ @f_ac_hz@
let x_y11_re = -real(i(vm))
let x_y11_im = -imag(i(vm))
let x_y21_re = -real(i(vmb))
let x_y21_im = -imag(i(vmb))
destroy all
alter vm ac = 0
alter vmb ac = 1
ac lin 1 @f_ac_hz@ @f_ac_hz@
let x_y12_re = -real(i(vm))
let x_y12_im = -imag(i(vm))
let x_y22_re = -real(i(vmb))
let x_y22_im = -imag(i(vmb))
destroy all
echo "raw: vm_v = $&x_vm"
echo "raw: vmb_v = $&x_vmb"
echo "raw: gm_fwd_s = $&x_gm_fwd"
echo "raw: gm_fb_s = $&x_gm_fb"
echo "raw: y11_re = $&x_y11_re"
echo "raw: y11_im = $&x_y11_im"
echo "raw: y21_re = $&x_y21_re"
echo "raw: y21_im = $&x_y21_im"
echo "raw: y12_re = $&x_y12_re"
echo "raw: y12_im = $&x_y12_im"
echo "raw: y22_re = $&x_y22_re"
echo "raw: y22_im = $&x_y22_im"
echo "raw: short_runs = $&x_short"
quit
.endc
.end
