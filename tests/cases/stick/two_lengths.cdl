* a test input: an inverter whose gate line carries two lengths (a skewed stage)
.SUBCKT sarco_b__inv_1 A VGND VNB VPB VPWR Y
xmn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
xmp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
.ENDS
