* an extracted tie's shape, for the tie tests
.subckt sarco_b__conb_1 VGND VNB VPB VPWR HI LO
X0 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 VPWR LO HI VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Cw0 HI LO 1.3e-16
.ends sarco_b__conb_1
