* dfrtp meta: metastability of the capture flop @cell@ at @corner@ (benches/dfrtp.py --figures meta)
* ==============================================================================
* meta.sp
* Metastability runs of rng_dfrtp_1 for signoff
* ==============================================================================
@models@
.include "@dut@"
.temp @temp_c@
.option @options@

.control
set num_threads=1
* Results live in the const plot, which outlasts every analysis and destroy
let x_short = 0
let x_n = 0
let x_k = 0
let x_j = 0
let x_lo = 0
let x_hi = 0
let x_sep = 0
let x_del = 0
let x_t = 0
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

source timing.sp

* Nominal CLK-to-Q, D rising far ahead of CLK
alter vrise dc = 1
alter vsep dc = @far_ps@
tran @tstep_s@ @tstop_t_s@ 0 @tmax_s@
let x_n = length(time)
if time[x_n - 1] lt @tstop_t_s@ * 0.9999
  let x_short = x_short + 1
end
meas tran m_tq when v(q)=@vhalf_v@ cross=1 td=@t_clk_s@
let x_nom = m_tq - @t_clk_s@
echo "raw: tcq_far_1 = $&x_nom"
destroy all

* Metastable point and master loop, from regeneration.sp
@regeneration@
echo "raw: short_runs = $&x_short"
quit
.endc
.end
