* tie second calculation: @cell@ at @corner@
* ==============================================================================
* tie_check.sp
* Tie operating point from the other state, by device
* ==============================================================================
@models@
.include "@netlist@"
.temp @temp_c@

vvpwr vpwr 0 @vdd_v@
vvpb vpb 0 @vdd_v@
vvgnd vgnd 0 0
vvnb vnb 0 0
xdut @ports@ @cell@
@nodeset@
.option noinit @options@

.control
set num_threads=1
option gmin=@leak_gmin@
op
@level_prints@
@device_prints@
quit
.endc
.end
