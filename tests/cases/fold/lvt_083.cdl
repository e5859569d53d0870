* a test input: an lvt inverter whose devices fold in two in fold/templates.toml's lvt bands
.SUBCKT sarco_b__inv_1 A VGND VNB VPB VPWR Y
xmn Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.83 l=0.35
xmp Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
.ENDS
