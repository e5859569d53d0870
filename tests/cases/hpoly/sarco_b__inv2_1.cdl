* a test input: two inverters on one input, joined by horizontal poly in template B
.SUBCKT sarco_b__inv2_1
+ A VGND VNB VPB VPWR Y1 Y2
xmn1
+ Y1 A VGND VNB
+ sky130_fd_pr__nfet_01v8
+ w='0.65' l='0.15'
xmp1
+ Y1 A VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt
+ w='1' l='0.15'
xmn2
+ Y2 A VGND VNB
+ sky130_fd_pr__nfet_01v8
+ w='0.65' l='0.15'
xmp2
+ Y2 A VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt
+ w='1' l='0.15'
.ENDS
