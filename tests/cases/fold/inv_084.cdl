* a test input: an inverter whose devices fold in two in a 0.56 um N band and 0.8 um P band
.SUBCKT sarco_b__inv_1 A VGND VNB VPB VPWR Y
xmn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
