* sky130_fd_sc_hd__o2bb2a_1, extracted by Magic
.subckt sky130_fd_sc_hd__o2bb2a_1 A1_N A2_N B1 B2 VGND VNB VPB VPWR X
X0 a_206_369 A1_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.129 pd=1.18 as=0.14575 ps=1.335 w=0.42 l=0.15
X1 a_206_369 A2_N a_205_47 VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.06615 ps=0.735 w=0.42 l=0.15
X2 VGND B2 a_489_47 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X3 a_585_369 B2 a_76_199 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0441 pd=0.63 as=0.0672 ps=0.74 w=0.42 l=0.15
X4 a_489_47 a_206_369 a_76_199 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X5 a_489_47 B1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X6 VPWR A2_N a_206_369 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.20925 pd=1.345 as=0.129 ps=1.18 w=0.42 l=0.15
X7 a_76_199 a_206_369 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0672 pd=0.74 as=0.20925 ps=1.345 w=0.42 l=0.15
X8 a_205_47 A1_N VGND VNB sky130_fd_pr__nfet_01v8 ad=0.06615 pd=0.735 as=0.09862 ps=0.98 w=0.42 l=0.15
X9 VPWR a_76_199 X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14575 pd=1.335 as=0.26 ps=2.52 w=1 l=0.15
X10 VPWR B1 a_585_369 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.0441 ps=0.63 w=0.42 l=0.15
X11 VGND a_76_199 X VNB sky130_fd_pr__nfet_01v8 ad=0.09862 pd=0.98 as=0.169 ps=1.82 w=0.65 l=0.15
Cw0 A1_N A2_N 9.471e-17
Cw1 A1_N VGND 2.919e-17
Cw2 A1_N VNB 8.616e-17
Cw3 A1_N VPB 6.222e-17
Cw4 A1_N VPWR 1.08e-17
Cw5 A1_N X 3.69e-18
Cw6 A1_N a_206_369 2.973e-17
Cw7 A1_N a_76_199 9.03e-17
Cw8 A2_N VGND 6.47e-17
Cw9 A2_N VNB 9.188e-17
Cw10 A2_N VPB 5.342e-17
Cw11 A2_N VPWR 1.048e-17
Cw12 A2_N X 6.89e-18
Cw13 A2_N a_205_47 5.73e-18
Cw14 A2_N a_206_369 1.5121e-16
Cw15 A2_N a_76_199 1.449e-17
Cw16 B1 B2 1.6268e-16
Cw17 B1 VGND 1.754e-17
Cw18 B1 VNB 1.4805e-16
Cw19 B1 VPB 6.625e-17
Cw20 B1 VPWR 4.898e-17
Cw21 B1 a_489_47 5.284e-17
Cw22 B2 VGND 1.748e-17
Cw23 B2 VNB 7.155e-17
Cw24 B2 VPB 5.598e-17
Cw25 B2 VPWR 8.804e-17
Cw26 B2 a_206_369 8.85e-17
Cw27 B2 a_489_47 6.328e-17
Cw28 B2 a_585_369 4.32e-18
Cw29 B2 a_76_199 1.2264e-16
Cw30 VGND VNB 4.4652e-16
Cw31 VGND VPB 9.71e-18
Cw32 VGND VPWR 7.24e-17
Cw33 VGND X 8.619e-17
Cw34 VGND a_205_47 5.06e-18
Cw35 VGND a_206_369 5.916e-17
Cw36 VGND a_489_47 1.3824e-16
Cw37 VGND a_76_199 6.88e-17
Cw38 VNB VPB 7.8196e-16
Cw39 VNB VPWR 3.8048e-16
Cw40 VNB X 9.248e-17
Cw41 VNB a_206_369 1.1788e-16
Cw42 VNB a_489_47 3.666e-17
Cw43 VNB a_76_199 1.0292e-16
Cw44 VPB VPWR 1.1955e-16
Cw45 VPB X 1.294e-17
Cw46 VPB a_206_369 9.919e-17
Cw47 VPB a_76_199 5.975e-17
Cw48 VPWR X 6.278e-17
Cw49 VPWR a_206_369 2.164e-17
Cw50 VPWR a_489_47 4.87e-18
Cw51 VPWR a_585_369 1.61e-18
Cw52 VPWR a_76_199 1.9575e-16
Cw53 X a_206_369 1.23e-18
Cw54 X a_76_199 9.83e-17
Cw55 a_206_369 a_489_47 5.68e-18
Cw56 a_206_369 a_76_199 2.6684e-16
Cw57 a_489_47 a_76_199 4.978e-17
.ends sky130_fd_sc_hd__o2bb2a_1
