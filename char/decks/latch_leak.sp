* latch leakage operating point: @cell@ at @corner@, state @state@
* ==============================================================================
* latch_leak.sp
* Latch leakage by device, one held state
* ==============================================================================
@models@
.include "@dut@"
.temp @temp_c@

vsup vpwr 0 @vdd_v@
veq p_eq 0 @eq_v@
vos1 g1 v2 0
vos2 g2 v1 0
cload p_q 0 1f
@instance@
@nodeset@
.option noinit @options@

.control
set num_threads=1
option gmin=@leak_gmin@
op
print i(vsup)
print v(v1)
print v(v2)
@device_prints@
quit
.endc
.end
