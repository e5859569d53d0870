* ==============================================================================
* regeneration.sp
* Metastable point, CLK-to-Q near it, master loop admittances
* ==============================================================================
* A piece of a .control block, filled and put into dfrtp.sp and meta.sp. It runs the circuit of
* timing.sp and expects the x_* vectors declared in the const plot.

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
echo "raw: sep_meta_lo_ps = $&x_lo"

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
