* a test input: the clocked inverter of template A with its CLKB pfet at 0.695 um, where the split just fits
.SUBCKT sarco_a__cinv_1
+ A CLK CLKB VGND VNB VPB VPWR Y
xmn1
+ nm A VGND VNB
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15'
xmn2
+ Y CLK nm VNB
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15'
xmp1
+ pm A VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt
+ w='0.42' l='0.15'
xmp2
+ Y CLKB pm VPB
+ sky130_fd_pr__pfet_01v8_hvt
+ w='0.695' l='0.15'
.ENDS
