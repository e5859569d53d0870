* a test input: a NAND with a 0.65 um nfet beside a 0.42 um one on the uncontacted node x
.SUBCKT sarco_a__nand2_1
+ A B VGND VNB VPB VPWR Y
xmn1
+ x A VGND VNB
+ sky130_fd_pr__nfet_01v8
+ w='0.65' l='0.15'
xmn2
+ Y B x VNB
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15'
xmp1
+ Y A VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt
+ w='0.42' l='0.15'
xmp2
+ Y B VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt
+ w='0.42' l='0.15'
.ENDS
