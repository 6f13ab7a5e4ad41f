* sky130_fd_sc_hd__mux2i_2, extracted by Magic
.subckt sky130_fd_sc_hd__mux2i_2 A0 A1 S VGND VNB VPB VPWR Y
X0 a_361_47 A0 Y VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A0 a_193_297 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.155 pd=1.31 as=0.135 ps=1.27 w=1 l=0.15
X2 VPWR a_27_47 a_361_297 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X3 a_361_297 a_27_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X4 VPWR S a_193_297 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X5 Y A0 a_361_47 VNB sky130_fd_pr__nfet_01v8 ad=0.10075 pd=0.96 as=0.08775 ps=0.92 w=0.65 l=0.15
X6 a_193_297 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X7 a_361_297 A1 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1375 pd=1.275 as=0.155 ps=1.31 w=1 l=0.15
X8 a_193_47 S VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X9 a_361_47 a_27_47 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X10 a_193_297 A0 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X11 Y A1 a_361_297 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.455 pd=2.91 as=0.1375 ps=1.275 w=1 l=0.15
X12 Y A1 a_193_47 VNB sky130_fd_pr__nfet_01v8 ad=0.29575 pd=2.21 as=0.08937 ps=0.925 w=0.65 l=0.15
X13 VGND S a_193_47 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X14 VGND a_27_47 a_361_47 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X15 a_193_47 A1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.08937 pd=0.925 as=0.10075 ps=0.96 w=0.65 l=0.15
X16 VPWR S a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X17 VGND S a_27_47 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
Cw0 A0 A1 5.766e-17
Cw1 A0 VGND 1.541e-17
Cw2 A0 VNB 1.6516e-16
Cw3 A0 VPB 8.538e-17
Cw4 A0 VPWR 2.039e-17
Cw5 A0 Y 3.276e-17
Cw6 A0 a_193_297 8.568e-17
Cw7 A0 a_193_47 2.917e-17
Cw8 A0 a_27_47 4.186e-17
Cw9 A0 a_361_297 2.055e-17
Cw10 A0 a_361_47 1.011e-16
Cw11 A1 VGND 1.86e-17
Cw12 A1 VNB 1.5411e-16
Cw13 A1 VPB 7.355e-17
Cw14 A1 VPWR 1.949e-17
Cw15 A1 Y 1.2105e-16
Cw16 A1 a_193_297 4.56e-18
Cw17 A1 a_193_47 2.842e-17
Cw18 A1 a_27_47 2.39e-18
Cw19 A1 a_361_297 1.804e-17
Cw20 S VGND 8.643e-17
Cw21 S VNB 1.9121e-16
Cw22 S VPB 8.726e-17
Cw23 S VPWR 5.114e-17
Cw24 S a_193_297 1.435e-17
Cw25 S a_193_47 4.075e-17
Cw26 S a_27_47 2.0659e-16
Cw27 S a_361_297 1.89e-18
Cw28 VGND VNB 5.6844e-16
Cw29 VGND VPB 4.73e-18
Cw30 VGND VPWR 3.922e-17
Cw31 VGND Y 2.4047e-16
Cw32 VGND a_193_47 2.4625e-16
Cw33 VGND a_27_47 1.1595e-16
Cw34 VGND a_361_297 1.55e-18
Cw35 VGND a_361_47 1.3217e-16
Cw36 VNB VPB 1.04774e-15
Cw37 VNB VPWR 4.6315e-16
Cw38 VNB Y 9.685e-17
Cw39 VNB a_193_297 2.01e-18
Cw40 VNB a_193_47 2.505e-17
Cw41 VNB a_27_47 1.9868e-16
Cw42 VNB a_361_297 1.97e-18
Cw43 VNB a_361_47 1.132e-17
Cw44 VPB VPWR 1.1685e-16
Cw45 VPB Y 2.21e-17
Cw46 VPB a_193_297 1.211e-17
Cw47 VPB a_193_47 1.003e-17
Cw48 VPB a_27_47 7.936e-17
Cw49 VPB a_361_297 1.184e-17
Cw50 VPWR Y 2.46e-16
Cw51 VPWR a_193_297 8.261e-17
Cw52 VPWR a_193_47 8.005e-17
Cw53 VPWR a_27_47 1.2369e-16
Cw54 VPWR a_361_297 1.3371e-16
Cw55 Y a_193_297 1.573e-17
Cw56 Y a_193_47 8.513e-17
Cw57 Y a_361_297 1.751e-16
Cw58 Y a_361_47 6.545e-17
Cw59 a_193_297 a_193_47 1.458e-17
Cw60 a_193_297 a_27_47 1.322e-16
Cw61 a_193_297 a_361_297 1.5358e-16
Cw62 a_193_297 a_361_47 1.694e-17
Cw63 a_193_47 a_27_47 4.354e-17
Cw64 a_193_47 a_361_297 1.994e-17
Cw65 a_193_47 a_361_47 5.816e-17
Cw66 a_27_47 a_361_297 2.227e-17
Cw67 a_27_47 a_361_47 3.518e-17
.ends sky130_fd_sc_hd__mux2i_2
