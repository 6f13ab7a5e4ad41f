* sky130_fd_sc_hdll__ebufn_2, extracted by Magic
.subckt sky130_fd_sc_hdll__ebufn_2 A TE_B VGND VNB VPB VPWR Z
X0 VGND net39 snda VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.234 ps=2.02 w=0.65 l=0.15
X1 sndteb TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.40495 pd=1.815 as=0.1363 ps=1.23 w=0.94 l=0.18
X2 snda net35 Z VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.12025 ps=1.02 w=0.65 l=0.15
X3 Z net35 sndteb VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.40495 ps=1.815 w=1 l=0.18
X4 snda net39 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.14138 pd=1.085 as=0.08775 ps=0.92 w=0.65 l=0.15
X5 VPWR TE_B sndteb VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1363 pd=1.23 as=0.2538 ps=2.42 w=0.94 l=0.18
X6 Z net35 snda VNB sky130_fd_pr__nfet_01v8 ad=0.12025 pd=1.02 as=0.14138 ps=1.085 w=0.65 l=0.15
X7 net39 TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1728 pd=1.82 as=0.1264 ps=1.035 w=0.64 l=0.18
X8 VPWR A net35 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1264 pd=1.035 as=0.1728 ps=1.82 w=0.64 l=0.18
X9 sndteb net35 Z VPB sky130_fd_pr__pfet_01v8_hvt ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.18
X10 VGND A net35 VNB sky130_fd_pr__nfet_01v8 ad=0.08925 pd=0.845 as=0.1092 ps=1.36 w=0.42 l=0.15
X11 net39 TE_B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.08925 ps=0.845 w=0.42 l=0.15
Cw0 A TE_B 1.1811e-16
Cw1 A VGND 4.216e-17
Cw2 A VNB 1.2708e-16
Cw3 A VPB 6.668e-17
Cw4 A VPWR 4.685e-17
Cw5 A net35 1.2856e-16
Cw6 A net39 1.578e-17
Cw7 TE_B VGND 2.295e-17
Cw8 TE_B VNB 1.9374e-16
Cw9 TE_B VPB 1.7563e-16
Cw10 TE_B VPWR 6.437e-17
Cw11 TE_B Z 2.824e-17
Cw12 TE_B net35 3.979e-17
Cw13 TE_B net39 1.5199e-16
Cw14 TE_B snda 3.27e-18
Cw15 TE_B sndteb 2.84e-17
Cw16 VGND VNB 5.3434e-16
Cw17 VGND VPB 5.93e-18
Cw18 VGND VPWR 2.08e-17
Cw19 VGND Z 1.581e-17
Cw20 VGND net35 2.3486e-16
Cw21 VGND net39 1.5592e-16
Cw22 VGND snda 2.7744e-16
Cw23 VGND sndteb 1.73e-18
Cw24 VNB VPB 9.5915e-16
Cw25 VNB VPWR 4.242e-16
Cw26 VNB Z 5.702e-17
Cw27 VNB net35 2.6402e-16
Cw28 VNB net39 1.6322e-16
Cw29 VNB snda 2.369e-17
Cw30 VNB sndteb 2.277e-17
Cw31 VPB VPWR 1.1269e-16
Cw32 VPB Z 1.496e-17
Cw33 VPB net35 8.907e-17
Cw34 VPB net39 4.424e-17
Cw35 VPB sndteb 1.606e-17
Cw36 VPWR Z 2.73e-17
Cw37 VPWR net35 2.2884e-16
Cw38 VPWR net39 9.514e-17
Cw39 VPWR sndteb 3.2557e-16
Cw40 Z net35 1.9846e-16
Cw41 Z net39 1.378e-16
Cw42 Z snda 1.1082e-16
Cw43 Z sndteb 2.5896e-16
Cw44 net35 net39 1.405e-16
Cw45 net35 snda 4.678e-17
Cw46 net35 sndteb 4.206e-17
Cw47 net39 snda 1.7577e-16
Cw48 net39 sndteb 6.47e-17
.ends sky130_fd_sc_hdll__ebufn_2
