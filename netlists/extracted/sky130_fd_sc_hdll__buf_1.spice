* sky130_fd_sc_hdll__buf_1, extracted by Magic
.subckt sky130_fd_sc_hdll__buf_1 A VGND VNB VPB VPWR X
X0 VGND A ab VNB sky130_fd_pr__nfet_01v8 ad=0.0884 pd=0.86 as=0.1612 ps=1.66 w=0.52 l=0.15
X1 VPWR A ab VPB sky130_fd_pr__pfet_01v8_hvt ad=0.12245 pd=1.1 as=0.2133 ps=2.12 w=0.79 l=0.18
X2 X ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2133 pd=2.12 as=0.12245 ps=1.1 w=0.79 l=0.18
X3 X ab VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1352 pd=1.56 as=0.0884 ps=0.86 w=0.52 l=0.15
Cw0 A VGND 1.795e-17
Cw1 A VNB 1.202e-16
Cw2 A VPB 4.713e-17
Cw3 A VPWR 2.418e-17
Cw4 A X 1.66e-18
Cw5 A ab 1.9678e-16
Cw6 VGND VNB 2.6152e-16
Cw7 VGND VPB 1.138e-17
Cw8 VGND VPWR 4.05e-17
Cw9 VGND X 6.396e-17
Cw10 VGND ab 1.1319e-16
Cw11 VNB VPB 4.2757e-16
Cw12 VNB VPWR 2.1327e-16
Cw13 VNB X 8.634e-17
Cw14 VNB ab 1.7078e-16
Cw15 VPB VPWR 5.824e-17
Cw16 VPB X 2.061e-17
Cw17 VPB ab 6.562e-17
Cw18 VPWR X 9.57e-17
Cw19 VPWR ab 1.4438e-16
Cw20 X ab 1.1142e-16
.ends sky130_fd_sc_hdll__buf_1
