* sky130_fd_sc_hdll__o2bb2a_1, extracted by Magic
.subckt sky130_fd_sc_hdll__o2bb2a_1 A1_N A2_N B1 B2 VGND VNB VPB VPWR X
X0 nmid inand y VNB sky130_fd_pr__nfet_01v8 ad=0.0672 pd=0.74 as=0.1302 ps=1.46 w=0.42 l=0.15
X1 inand A1_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1332 pd=1.2 as=0.15285 ps=1.355 w=0.42 l=0.18
X2 VGND y X VNB sky130_fd_pr__nfet_01v8 ad=0.10913 pd=1.03 as=0.2015 ps=1.92 w=0.65 l=0.15
X3 VPWR y X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.15285 pd=1.355 as=0.27 ps=2.54 w=1 l=0.18
X4 inand A2_N sndna1n VNB sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.06615 ps=0.735 w=0.42 l=0.15
X5 sndpb1 B2 y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0819 pd=0.81 as=0.0735 ps=0.77 w=0.42 l=0.18
X6 VPWR A2_N inand VPB sky130_fd_pr__pfet_01v8_hvt ad=0.21035 pd=1.355 as=0.1332 ps=1.2 w=0.42 l=0.18
X7 nmid B1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.0903 ps=0.85 w=0.42 l=0.15
X8 y inand VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0735 pd=0.77 as=0.21035 ps=1.355 w=0.42 l=0.18
X9 VPWR B1 sndpb1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1134 pd=1.38 as=0.0819 ps=0.81 w=0.42 l=0.18
X10 sndna1n A1_N VGND VNB sky130_fd_pr__nfet_01v8 ad=0.06615 pd=0.735 as=0.10913 ps=1.03 w=0.42 l=0.15
X11 VGND B2 nmid VNB sky130_fd_pr__nfet_01v8 ad=0.0903 pd=0.85 as=0.0672 ps=0.74 w=0.42 l=0.15
Cw0 A1_N A2_N 1.1337e-16
Cw1 A1_N VGND 2.187e-17
Cw2 A1_N VNB 9.197e-17
Cw3 A1_N VPB 6.758e-17
Cw4 A1_N VPWR 1.209e-17
Cw5 A1_N X 2.94e-18
Cw6 A1_N inand 3.501e-17
Cw7 A1_N y 9.119e-17
Cw8 A2_N VGND 8.328e-17
Cw9 A2_N VNB 1.0056e-16
Cw10 A2_N VPB 5.85e-17
Cw11 A2_N VPWR 1.234e-17
Cw12 A2_N X 7.17e-18
Cw13 A2_N inand 1.5527e-16
Cw14 A2_N sndna1n 6.28e-18
Cw15 A2_N y 1.655e-17
Cw16 B1 B2 1.2501e-16
Cw17 B1 VGND 1.886e-17
Cw18 B1 VNB 1.5964e-16
Cw19 B1 VPB 7.685e-17
Cw20 B1 VPWR 5.283e-17
Cw21 B1 nmid 5.601e-17
Cw22 B2 VGND 2.136e-17
Cw23 B2 VNB 8.688e-17
Cw24 B2 VPB 7.252e-17
Cw25 B2 VPWR 9.796e-17
Cw26 B2 inand 8.349e-17
Cw27 B2 nmid 8.574e-17
Cw28 B2 sndpb1 8.46e-18
Cw29 B2 y 9.295e-17
Cw30 VGND VNB 4.9118e-16
Cw31 VGND VPB 1.067e-17
Cw32 VGND VPWR 8.108e-17
Cw33 VGND X 8.224e-17
Cw34 VGND inand 6.548e-17
Cw35 VGND nmid 1.6081e-16
Cw36 VGND sndna1n 5.17e-18
Cw37 VGND y 7.456e-17
Cw38 VNB VPB 8.7055e-16
Cw39 VNB VPWR 4.1657e-16
Cw40 VNB X 9.276e-17
Cw41 VNB inand 1.2369e-16
Cw42 VNB nmid 4.008e-17
Cw43 VNB y 1.103e-16
Cw44 VPB VPWR 1.3595e-16
Cw45 VPB X 1.315e-17
Cw46 VPB inand 1.0367e-16
Cw47 VPB y 6.519e-17
Cw48 VPWR X 6.336e-17
Cw49 VPWR inand 2.337e-17
Cw50 VPWR nmid 5.3e-18
Cw51 VPWR sndpb1 3.37e-18
Cw52 VPWR y 2.1013e-16
Cw53 X inand 1.15e-18
Cw54 X y 9.575e-17
Cw55 inand nmid 6.91e-18
Cw56 inand sndna1n 1.01e-18
Cw57 inand y 2.7939e-16
Cw58 nmid y 4.329e-17
Cw59 sndpb1 y 1.98e-18
.ends sky130_fd_sc_hdll__o2bb2a_1
