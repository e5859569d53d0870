* flop characterisation: @cell@ at @corner@
* ==============================================================================
* flop.sp
* Circuit of the capture flop's interactive session
* ==============================================================================
* The session alters the three PWL sources and the load for every run, so that one ngspice process
* serves the whole corner. The leakage points take a circuit of their own (flop_force.sp), so
* that nothing of theirs loads the cell here.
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
@instance@
vload p_q load_node 0
cload load_node 0 1f
.option noinit @options@
.end
