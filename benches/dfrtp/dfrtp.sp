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

* Metastable point and master loop, from regeneration.sp
@regeneration@
echo "raw: short_runs = $&x_short"
quit
.endc
.end
