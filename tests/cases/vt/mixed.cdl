* a test input: an hvt inverter beside an lvt one, the lvt one at the cell's right side
.SUBCKT sarco_b__mixed A1 A2 VGND VNB VPB VPWR Y1 Y2
xmn1 Y1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xmp1 Y1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
xmn2 Y2 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp2 Y2 A2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ENDS
