* sky130_fd_sc_hd__a221oi_1, extracted by Magic
.subckt sky130_fd_sc_hd__a221oi_1 A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y
X0 a_465_47 A1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.09912 pd=0.955 as=0.169 ps=1.82 w=0.65 l=0.15
X1 a_109_297 B1 a_193_297 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X2 a_193_297 B2 a_109_297 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X3 a_204_47 B2 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.06988 pd=0.865 as=0.10563 ps=0.975 w=0.65 l=0.15
X4 VGND A2 a_465_47 VNB sky130_fd_pr__nfet_01v8 ad=0.19825 pd=1.91 as=0.09912 ps=0.955 w=0.65 l=0.15
X5 a_193_297 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1525 pd=1.305 as=0.26 ps=2.52 w=1 l=0.15
X6 Y B1 a_204_47 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.06988 ps=0.865 w=0.65 l=0.15
X7 VPWR A2 a_193_297 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.305 pd=2.61 as=0.1525 ps=1.305 w=1 l=0.15
X8 a_109_297 C1 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X9 VGND C1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.10563 pd=0.975 as=0.169 ps=1.82 w=0.65 l=0.15
Cw0 A1 A2 7.709e-17
Cw1 A1 B1 6.432e-17
Cw2 A1 VGND 1.304e-17
Cw3 A1 VNB 7.415e-17
Cw4 A1 VPB 3.514e-17
Cw5 A1 VPWR 1.682e-17
Cw6 A1 Y 9.457e-17
Cw7 A1 a_193_297 1.239e-17
Cw8 A2 VGND 1.6e-17
Cw9 A2 VNB 8.439e-17
Cw10 A2 VPB 3.069e-17
Cw11 A2 VPWR 2.105e-17
Cw12 A2 Y 1.0386e-16
Cw13 A2 a_193_297 6.43e-18
Cw14 B1 B2 7.884e-17
Cw15 B1 VGND 1.333e-17
Cw16 B1 VNB 7.419e-17
Cw17 B1 VPB 3.227e-17
Cw18 B1 VPWR 9.82e-18
Cw19 B1 Y 1.1317e-16
Cw20 B1 a_109_297 7.2e-18
Cw21 B1 a_193_297 8.7e-18
Cw22 B2 C1 7.306e-17
Cw23 B2 VGND 1.758e-17
Cw24 B2 VNB 5.515e-17
Cw25 B2 VPB 2.555e-17
Cw26 B2 VPWR 8.78e-18
Cw27 B2 Y 9.754e-17
Cw28 B2 a_109_297 1.301e-17
Cw29 B2 a_193_297 3.04e-18
Cw30 C1 VGND 1.986e-17
Cw31 C1 VNB 1.0889e-16
Cw32 C1 VPB 3.84e-17
Cw33 C1 VPWR 1.418e-17
Cw34 C1 Y 8.242e-17
Cw35 C1 a_109_297 7.39e-18
Cw36 VGND VNB 4.0081e-16
Cw37 VGND VPB 7.68e-18
Cw38 VGND VPWR 6.277e-17
Cw39 VGND Y 3.7229e-16
Cw40 VGND a_109_297 2.81e-18
Cw41 VGND a_193_297 4.15e-18
Cw42 VGND a_204_47 1.73e-18
Cw43 VGND a_465_47 2.36e-18
Cw44 VNB VPB 6.9336e-16
Cw45 VNB VPWR 3.396e-16
Cw46 VNB Y 1.3845e-16
Cw47 VNB a_193_297 1.88e-18
Cw48 VPB VPWR 8.288e-17
Cw49 VPB Y 3.004e-17
Cw50 VPB a_109_297 6.69e-18
Cw51 VPB a_193_297 9.36e-18
Cw52 VPWR Y 8.168e-17
Cw53 VPWR a_109_297 1.4881e-16
Cw54 VPWR a_193_297 1.672e-16
Cw55 Y a_109_297 9.416e-17
Cw56 Y a_193_297 1.4141e-16
Cw57 Y a_204_47 7.86e-18
Cw58 Y a_465_47 1.161e-17
Cw59 a_109_297 a_193_297 8.826e-17
.ends sky130_fd_sc_hd__a221oi_1
