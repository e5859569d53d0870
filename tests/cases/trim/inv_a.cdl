* a test input: an inverter of template A whose pfet fits a P band raised to 1.55 um
.SUBCKT sarco_a__inv_1
+ A VGND VNB VPB VPWR Y
xmn
+ Y A VGND VNB
+ sky130_fd_pr__nfet_01v8
+ w='0.65' l='0.15'
xmp
+ Y A VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt
+ w='0.9' l='0.15'
.ENDS
