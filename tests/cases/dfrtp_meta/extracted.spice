* The capture flop in the form of signoff's extraction: flat, devices renumbered, drain and
* source of some devices swapped, internal nets in lower case, a few wiring capacitors.
.subckt sarco_b__rng_dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 mb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 D clkp m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 sfn sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 VPWR m mb VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 mn RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 VGND sb Q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 VGND mb sin VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 VGND RESET_B sn VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X8 VPWR sb Q VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X9 sfp sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X10 mfp clkn m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X11 s clkp sfp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X12 s clkp sin VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X13 VPWR RESET_B sb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X14 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X15 mn m mb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X16 VPWR mb sip VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X17 sfn clkn s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X18 sb s sn VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X19 m clkp mfn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X20 VPWR clkn clkp VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X21 s clkn sip VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X22 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X23 VPWR CLK clkn VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X24 sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X25 mfp mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X26 D clkn m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X27 mfn mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Cw0 m VGND 1.21e-16
Cw1 m mb 2.47e-16
Cw2 mb VPWR 3.05e-16
Cw3 CLK clkn 6.66e-17
.ends sarco_b__rng_dfrtp_1
