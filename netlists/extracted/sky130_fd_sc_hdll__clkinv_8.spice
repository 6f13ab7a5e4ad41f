* sky130_fd_sc_hdll__clkinv_8, extracted by Magic
.subckt sky130_fd_sc_hdll__clkinv_8 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0798 pd=0.8 as=0.0798 ps=0.8 w=0.42 l=0.15
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.17 pd=1.34 as=0.17 ps=1.34 w=1 l=0.18
X4 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1533 pd=1.57 as=0.0798 ps=0.8 w=0.42 l=0.15
X5 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X6 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.27 ps=2.54 w=1 l=0.18
X7 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X8 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18
X9 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.1475 ps=1.295 w=1 l=0.18
X10 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.1113 ps=1.37 w=0.42 l=0.15
X11 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0798 pd=0.8 as=0.0693 ps=0.75 w=0.42 l=0.15
X12 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.17 pd=1.34 as=0.17 ps=1.34 w=1 l=0.18
X13 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X14 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1475 pd=1.295 as=0.145 ps=1.29 w=1 l=0.18
X15 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.54 as=0.145 ps=1.29 w=1 l=0.18
X16 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.17 pd=1.34 as=0.145 ps=1.29 w=1 l=0.18
X17 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18
X18 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.17 ps=1.34 w=1 l=0.18
X19 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.0798 pd=0.8 as=0.0798 ps=0.8 w=0.42 l=0.15
Cw0 A VGND 1.9721e-16
Cw1 A VNB 9.3521e-16
Cw2 A VPB 4.196e-16
Cw3 A VPWR 3.2576e-16
Cw4 A Y 1.42412e-15
Cw5 VGND VNB 7.4815e-16
Cw6 VGND VPB 7.91e-18
Cw7 VGND VPWR 1.297e-16
Cw8 VGND Y 6.1166e-16
Cw9 VNB VPB 1.31353e-15
Cw10 VNB VPWR 6.067e-16
Cw11 VNB Y 1.5801e-16
Cw12 VPB VPWR 1.557e-16
Cw13 VPB Y 3.143e-17
Cw14 VPWR Y 1.0458e-15
.ends sky130_fd_sc_hdll__clkinv_8
