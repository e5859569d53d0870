* a test input: a three-input NAND whose nfet on the left of B's is the wider, 0.55 um
.SUBCKT sarco_a__nand3_1
+ A B C VGND VNB VPB VPWR Y
xmna
+ n1 A VGND VNB
+ sky130_fd_pr__nfet_01v8
+ w='0.55' l='0.15'
xmnb
+ n2 B n1 VNB
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15'
xmnc
+ Y C n2 VNB
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15'
xmpa
+ Y A VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt
+ w='0.42' l='0.15'
xmpb
+ Y B VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt
+ w='0.42' l='0.15'
xmpc
+ Y C VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt
+ w='0.42' l='0.15'
.ENDS
