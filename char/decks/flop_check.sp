* flop second simulation: @cell@ at @corner@
* ==============================================================================
* flop_check.sp
* Constraints of the capture flop at one point
* ==============================================================================
* The runs repeat the characterisation's stimulus, each written out whole, and are read from their
* waveforms.
@models@
.include "@netlist@"
.temp @temp_c@
.param vdd_v=@vdd_v@

vvpwr vpwr 0 {vdd_v}
vvpb vpb 0 {vdd_v}
vvgnd vgnd 0 0
vvnb vnb 0 0
vclk p_clk 0 pwl(0 0 1n 0)
vd p_d 0 pwl(0 0 1n 0)
vreset_b p_reset_b 0 pwl(0 0 1n 0)
xdut @ports@ @cell@
vload p_q load_node 0
cload load_node 0 @load_f@
.option noinit @options@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@runs@
quit
.endc
.end
