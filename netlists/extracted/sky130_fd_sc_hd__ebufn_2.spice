* sky130_fd_sc_hd__ebufn_2, extracted by Magic
.subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z
X0 a_320_309 a_27_47 Z VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X1 Z a_27_47 a_320_309 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.37025 ps=1.745 w=1 l=0.15
X2 VPWR A a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.12 pd=1.015 as=0.1664 ps=1.8 w=0.64 l=0.15
X3 VGND a_214_47 a_392_47 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X4 a_214_47 TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.12 ps=1.015 w=0.64 l=0.15
X5 a_320_309 TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.37025 pd=1.745 as=0.1269 ps=1.21 w=0.94 l=0.15
X6 a_392_47 a_214_47 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.12513 pd=1.035 as=0.08775 ps=0.92 w=0.65 l=0.15
X7 VPWR TE_B a_320_309 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.2444 ps=2.4 w=0.94 l=0.15
X8 Z a_27_47 a_392_47 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.12513 ps=1.035 w=0.65 l=0.15
X9 a_214_47 TE_B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.07875 ps=0.795 w=0.42 l=0.15
X10 a_392_47 a_27_47 Z VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X11 VGND A a_27_47 VNB sky130_fd_pr__nfet_01v8 ad=0.07875 pd=0.795 as=0.1092 ps=1.36 w=0.42 l=0.15
Cw0 A TE_B 1.2499e-16
Cw1 A VGND 4.283e-17
Cw2 A VNB 1.2266e-16
Cw3 A VPB 6.373e-17
Cw4 A VPWR 4.488e-17
Cw5 A a_214_47 1.857e-17
Cw6 A a_27_47 1.2793e-16
Cw7 TE_B VGND 2.068e-17
Cw8 TE_B VNB 1.791e-16
Cw9 TE_B VPB 1.6364e-16
Cw10 TE_B VPWR 5.346e-17
Cw11 TE_B Z 2.374e-17
Cw12 TE_B a_214_47 1.6764e-16
Cw13 TE_B a_27_47 3.759e-17
Cw14 TE_B a_320_309 2.52e-17
Cw15 TE_B a_392_47 2.84e-18
Cw16 VGND VNB 4.8589e-16
Cw17 VGND VPB 4.37e-18
Cw18 VGND VPWR 1.7e-17
Cw19 VGND Z 1.135e-17
Cw20 VGND a_214_47 1.5059e-16
Cw21 VGND a_27_47 2.2038e-16
Cw22 VGND a_320_309 1.52e-18
Cw23 VGND a_392_47 2.5414e-16
Cw24 VNB VPB 8.7055e-16
Cw25 VNB VPWR 3.8859e-16
Cw26 VNB Z 5.472e-17
Cw27 VNB a_214_47 1.5736e-16
Cw28 VNB a_27_47 2.4784e-16
Cw29 VNB a_320_309 2.386e-17
Cw30 VNB a_392_47 2.281e-17
Cw31 VPB VPWR 9.776e-17
Cw32 VPB Z 1.298e-17
Cw33 VPB a_214_47 4.325e-17
Cw34 VPB a_27_47 8.233e-17
Cw35 VPB a_320_309 1.43e-17
Cw36 VPWR Z 2.328e-17
Cw37 VPWR a_214_47 1.0183e-16
Cw38 VPWR a_27_47 2.1641e-16
Cw39 VPWR a_320_309 3.0056e-16
Cw40 Z a_214_47 1.2429e-16
Cw41 Z a_27_47 1.8371e-16
Cw42 Z a_320_309 2.3607e-16
Cw43 Z a_392_47 1.0046e-16
Cw44 a_214_47 a_27_47 1.4148e-16
Cw45 a_214_47 a_320_309 6.627e-17
Cw46 a_214_47 a_392_47 1.6585e-16
Cw47 a_27_47 a_320_309 3.82e-17
Cw48 a_27_47 a_392_47 4.35e-17
.ends sky130_fd_sc_hd__ebufn_2
