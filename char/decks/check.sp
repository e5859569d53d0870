* inv_1 second simulation: @cell@ at @corner@
* ==============================================================================
* check.sp
* Second simulation of energy and leakage
* ==============================================================================
@models@
.include "@netlist@"
.temp @temp_c@
.param vdd_v=@vdd_v@ ramp_s=@ramp_s@ load_f=@load_f@ width_s=@width_s@

vvpwr vpwr 0 {vdd_v}
vvpb vpb 0 {vdd_v}
vvgnd vgnd 0 0
vvnb vnb 0 0
vin @in@ 0 pulse(0 {vdd_v} @delay_s@ {ramp_s} {ramp_s} {width_s} 1)
xdut @ports@ @cell@
cload @out@ 0 {load_f}
.option noinit @options@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @tstep_s@ @tstop_s@ 0 @tmax_s@
wrdata @waves@ v(@in@) v(@out@) i(vvpwr) i(vvpb)
destroy all
* the leakage state: the input held at @level_v@ V by a plain DC source in place of the pulse
alter vin dc = @level_v@
alter @vin[pulse] = [ @level_v@ @level_v@ 0 1e-12 1e-12 1 2 ]
option gmin=@leak_gmin@
op
print i(vvpwr) i(vvpb) v(@out@)
@device_prints@
quit
.endc
.end
