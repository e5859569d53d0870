* tie characterisation: @cell@ at @corner@
* ==============================================================================
* tie.sp
* Output levels and leakage of a tie cell
* ==============================================================================
@models@
.include "@netlist@"
.temp @temp_c@

vvpwr vpwr 0 @vdd_v@
vvpb vpb 0 @vdd_v@
vvgnd vgnd 0 0
vvnb vnb 0 0
xdut @ports@ @cell@
.option noinit @options@

.control
set num_threads=1
echo "point: op"
option gmin=@leak_gmin@
op
let x_pw = -@vdd_v@*(i(vvpwr)+i(vvpb))
echo "raw: op leak_w = $&x_pw"
@prints@
quit
.endc
.end
