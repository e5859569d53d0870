* a test input: a two-input NAND of narrow devices, for poly contacts that stagger in template A
.SUBCKT sarco_a__nand2_1
+ A B VGND VNB VPB VPWR Y
xmna
+ nm A VGND VNB
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15'
xmnb
+ Y B nm VNB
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
.ENDS
