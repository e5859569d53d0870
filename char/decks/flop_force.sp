* flop leakage points: @cell@ at @corner@
* ==============================================================================
* flop_force.sp
* The capture flop with its storage nets held
* ==============================================================================
* The storage nets M and S come out of the cell's copy to two sources through 1 ohm, which hold a
* state so that each leakage point's operating point lands in it. The session sets the inputs and
* the two levels for every point.
@models@
.include "@dut@"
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

* Forcing sources of the storage nets
rforce_m p_m force_m 1
vforce_m force_m 0 0
rforce_s p_s force_s 1
vforce_s force_s 0 0
.option noinit @options@
.end
