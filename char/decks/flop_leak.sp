* flop leakage second simulation: @cell@ at @corner@, state @state@
* ==============================================================================
* flop_leak.sp
* One held state of the capture flop at its operating point
* ==============================================================================
* The storage nets are only set as the operating point's first guess (.nodeset), never held: the
* characterisation forces them, so this reads the same state another way.
@models@
.include "@netlist@"
.temp @temp_c@
.param vdd_v=@vdd_v@

vvpwr vpwr 0 {vdd_v}
vvpb vpb 0 {vdd_v}
vvgnd vgnd 0 0
vvnb vnb 0 0
vclk p_clk 0 @clk_v@
vd p_d 0 @d_v@
vreset_b p_reset_b 0 @reset_b_v@
xdut @ports@ @cell@
.nodeset v(xdut.@m@)=@m_v@ v(xdut.@s@)=@s_v@
.option noinit @options@

.control
set num_threads=1
option gmin=@leak_gmin@
op
let x_pw = -@vdd_v@*(i(vvpwr)+i(vvpb)+i(vclk)*@clk_share@+i(vd)*@d_share@+i(vreset_b)*@reset_b_share@)
let x_q = v(p_q)
print x_pw x_q
quit
.endc
.end
