* dfrtp timing: the capture flop @cell@ at @corner@ with one D edge near CLK's (benches/dfrtp.py)
* ==============================================================================
* timing.sp
* Circuit of the testbench's timing and regeneration runs
* ==============================================================================
@models@
.include "@dut@"
.temp @temp_c@
.param vdd_v=@vdd_v@ load_ff=@load_ff@ edge_ps=@edge_ps@
.param t_clk={@t_clk_ns@*1e-9} edge={edge_ps*1e-12}
.option @options@

* Edges are tanh steps, so that no breakpoint of D's edge meets one of CLK's near the metastable
* point (ngspice aborts a run where two stand under 1e-16 s apart). The edge under test is CLK's
* rise at t_clk. D leads CLK by v(dsep) ps and rises where v(dup) is 1. Both are sources, because
* alter takes a value at full precision where alterparam takes six digits.
* The old state is D's old value, stored by a first CLK pulse from 0.3 to 0.7 ns, as a previous
* capture leaves it. RESET_B is never used for it, because the master switches sooner after a
* clear. With Q cleared by a RESET_B pulse at the same time instead, setup with D rising at tt
* came out 30.8 ps instead of 35.3 ps on library A's schematic, and 27.6 ps instead of 39.8 ps on
* its extracted netlist with 10 ps edges. The old state's settling is not a factor, since t_clk
* at 3 ns moved setup by 0.1 ps.
vpwr vpwr 0 {vdd_v}
bclk clk 0 v={vdd_v}*0.5*(1 + tanh((time-0.3e-9)/edge) - tanh((time-0.7e-9)/edge) + tanh((time-t_clk)/edge))
vsep dsep 0 dc @far_ps@
vrise dup 0 dc 1
bd d 0 v={vdd_v}*((1-v(dup)) + (2*v(dup)-1)*0.5*(1 + tanh((time-t_clk+v(dsep)*1e-12)/edge)))
xtm clk d vpwr 0 0 vpwr vpwr q @cell@
cload q 0 {load_ff*1e-15}

* Operating point copy, CLK high, with M forced and MB held through rmb when it is on
xop vpwr dz vpwr 0 0 vpwr vpwr qz @cell@
vdz dz 0 0
cloadz qz 0 {load_ff*1e-15}
vm xop.m 0 dc 0 ac 0
vmb hb 0 dc 0 ac 0
rmb xop.mb hb @r_off_ohm@
.end
