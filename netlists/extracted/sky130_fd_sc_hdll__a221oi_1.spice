* sky130_fd_sc_hdll__a221oi_1, extracted by Magic
.subckt sky130_fd_sc_hdll__a221oi_1 A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y
X0 VPWR A2 pnda VPB sky130_fd_pr__pfet_01v8_hvt ad=0.29 pd=2.58 as=0.175 ps=1.35 w=1 l=0.18
X1 Y B1 sndb1 VNB sky130_fd_pr__nfet_01v8 ad=0.2015 pd=1.92 as=0.06825 ps=0.86 w=0.65 l=0.15
X2 VGND C1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.1235 pd=1.03 as=0.2015 ps=1.92 w=0.65 l=0.15
X3 pndb B1 pnda VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.54 as=0.145 ps=1.29 w=1 l=0.18
X4 pndb C1 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.27 ps=2.54 w=1 l=0.18
X5 pnda A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.175 pd=1.35 as=0.27 ps=2.54 w=1 l=0.18
X6 pnda B2 pndb VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18
X7 snda1 A1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.1235 pd=1.03 as=0.2015 ps=1.92 w=0.65 l=0.15
X8 VGND A2 snda1 VNB sky130_fd_pr__nfet_01v8 ad=0.18525 pd=1.87 as=0.1235 ps=1.03 w=0.65 l=0.15
X9 sndb1 B2 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.06825 pd=0.86 as=0.1235 ps=1.03 w=0.65 l=0.15
Cw0 A1 A2 7.091e-17
Cw1 A1 B1 7.455e-17
Cw2 A1 VGND 1.554e-17
Cw3 A1 VNB 8.33e-17
Cw4 A1 VPB 3.881e-17
Cw5 A1 VPWR 2.031e-17
Cw6 A1 Y 1.1519e-16
Cw7 A1 pnda 1.518e-17
Cw8 A2 VGND 1.708e-17
Cw9 A2 VNB 9.036e-17
Cw10 A2 VPB 3.549e-17
Cw11 A2 VPWR 2.49e-17
Cw12 A2 Y 1.2275e-16
Cw13 A2 pnda 7.34e-18
Cw14 B1 B2 7.851e-17
Cw15 B1 VGND 1.383e-17
Cw16 B1 VNB 7.876e-17
Cw17 B1 VPB 3.52e-17
Cw18 B1 VPWR 1.109e-17
Cw19 B1 Y 1.1762e-16
Cw20 B1 pnda 1.032e-17
Cw21 B1 pndb 8.48e-18
Cw22 B2 C1 7.209e-17
Cw23 B2 VGND 1.821e-17
Cw24 B2 VNB 6.193e-17
Cw25 B2 VPB 2.888e-17
Cw26 B2 VPWR 1.034e-17
Cw27 B2 Y 1.1801e-16
Cw28 B2 pnda 3.54e-18
Cw29 B2 pndb 1.546e-17
Cw30 C1 VGND 1.965e-17
Cw31 C1 VNB 1.1498e-16
Cw32 C1 VPB 4.139e-17
Cw33 C1 VPWR 1.475e-17
Cw34 C1 Y 8.347e-17
Cw35 C1 pndb 1.036e-17
Cw36 VGND VNB 4.4927e-16
Cw37 VGND VPB 9.83e-18
Cw38 VGND VPWR 7.167e-17
Cw39 VGND Y 3.9732e-16
Cw40 VGND pnda 4.62e-18
Cw41 VGND pndb 3.13e-18
Cw42 VGND snda1 4.4e-18
Cw43 VGND sndb1 1.56e-18
Cw44 VNB VPB 7.8196e-16
Cw45 VNB VPWR 3.7242e-16
Cw46 VNB Y 1.4166e-16
Cw47 VNB pnda 1.64e-18
Cw48 VPB VPWR 1.0216e-16
Cw49 VPB Y 3.484e-17
Cw50 VPB pnda 9.84e-18
Cw51 VPB pndb 7.09e-18
Cw52 VPWR Y 8.875e-17
Cw53 VPWR pnda 1.6247e-16
Cw54 VPWR pndb 1.6578e-16
Cw55 Y pnda 1.5122e-16
Cw56 Y pndb 1.0056e-16
Cw57 Y snda1 1.436e-17
Cw58 Y sndb1 7.65e-18
Cw59 pnda pndb 9.027e-17
.ends sky130_fd_sc_hdll__a221oi_1
