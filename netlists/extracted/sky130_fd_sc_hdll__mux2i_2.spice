* sky130_fd_sc_hdll__mux2i_2, extracted by Magic
.subckt sky130_fd_sc_hdll__mux2i_2 A0 A1 S VGND VNB VPB VPWR Y
X0 Y A1 sndna1 VNB sky130_fd_pr__nfet_01v8 ad=0.32825 pd=2.31 as=0.10563 ps=0.975 w=0.65 l=0.15
X1 Y A1 sndpsb VPB sky130_fd_pr__pfet_01v8_hvt ad=0.465 pd=2.93 as=0.1475 ps=1.295 w=1 l=0.18
X2 sndna1 A1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.10563 pd=0.975 as=0.10075 ps=0.96 w=0.65 l=0.15
X3 VGND S sb VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.2015 ps=1.92 w=0.65 l=0.15
X4 smdna0 sb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.104 ps=0.97 w=0.65 l=0.15
X5 smdna0 A0 Y VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.2015 ps=1.92 w=0.65 l=0.15
X6 VPWR S sndps VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18
X7 VPWR S sb VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.27 ps=2.54 w=1 l=0.18
X8 Y A0 sndps VPB sky130_fd_pr__pfet_01v8_hvt ad=0.165 pd=1.33 as=0.145 ps=1.29 w=1 l=0.18
X9 sndpsb A1 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1475 pd=1.295 as=0.165 ps=1.33 w=1 l=0.18
X10 VGND S sndna1 VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.104 ps=0.97 w=0.65 l=0.15
X11 VPWR sb sndpsb VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.54 as=0.145 ps=1.29 w=1 l=0.18
X12 sndps S VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18
X13 sndps A0 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.27 ps=2.54 w=1 l=0.18
X14 Y A0 smdna0 VNB sky130_fd_pr__nfet_01v8 ad=0.10075 pd=0.96 as=0.104 ps=0.97 w=0.65 l=0.15
X15 VGND sb smdna0 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.104 ps=0.97 w=0.65 l=0.15
X16 sndna1 S VGND VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.104 ps=0.97 w=0.65 l=0.15
X17 sndpsb sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18
Cw0 A0 A1 5.84e-17
Cw1 A0 VGND 1.566e-17
Cw2 A0 VNB 1.7875e-16
Cw3 A0 VPB 9.186e-17
Cw4 A0 VPWR 2.347e-17
Cw5 A0 Y 4.278e-17
Cw6 A0 sb 4.12e-17
Cw7 A0 smdna0 1.0515e-16
Cw8 A0 sndna1 3.426e-17
Cw9 A0 sndps 9.103e-17
Cw10 A0 sndpsb 2.868e-17
Cw11 A1 VGND 1.959e-17
Cw12 A1 VNB 1.6655e-16
Cw13 A1 VPB 7.961e-17
Cw14 A1 VPWR 2.26e-17
Cw15 A1 Y 1.2905e-16
Cw16 A1 sb 2.26e-18
Cw17 A1 sndna1 3.121e-17
Cw18 A1 sndps 4.31e-18
Cw19 A1 sndpsb 2.028e-17
Cw20 S VGND 9.109e-17
Cw21 S VNB 2.1177e-16
Cw22 S VPB 9.654e-17
Cw23 S VPWR 5.869e-17
Cw24 S sb 2.1278e-16
Cw25 S sndna1 3.884e-17
Cw26 S sndps 1.796e-17
Cw27 S sndpsb 1.93e-18
Cw28 VGND VNB 6.1471e-16
Cw29 VGND VPB 4.98e-18
Cw30 VGND VPWR 4.253e-17
Cw31 VGND Y 2.6011e-16
Cw32 VGND sb 1.2323e-16
Cw33 VGND smdna0 1.2793e-16
Cw34 VGND sndna1 2.6367e-16
Cw35 VGND sndpsb 1.59e-18
Cw36 VNB VPB 1.13634e-15
Cw37 VNB VPWR 4.9955e-16
Cw38 VNB Y 9.724e-17
Cw39 VNB sb 2.1278e-16
Cw40 VNB smdna0 1.181e-17
Cw41 VNB sndna1 2.549e-17
Cw42 VNB sndps 2.11e-18
Cw43 VNB sndpsb 1.66e-18
Cw44 VPB VPWR 1.2536e-16
Cw45 VPB Y 2.215e-17
Cw46 VPB sb 8.56e-17
Cw47 VPB smdna0 1.01e-18
Cw48 VPB sndna1 1.013e-17
Cw49 VPB sndps 1.226e-17
Cw50 VPB sndpsb 1.211e-17
Cw51 VPWR Y 2.6522e-16
Cw52 VPWR sb 1.336e-16
Cw53 VPWR sndna1 8.761e-17
Cw54 VPWR sndps 9.163e-17
Cw55 VPWR sndpsb 1.3271e-16
Cw56 Y smdna0 7.12e-17
Cw57 Y sndna1 9.174e-17
Cw58 Y sndps 1.589e-17
Cw59 Y sndpsb 1.8545e-16
Cw60 sb smdna0 3.722e-17
Cw61 sb sndna1 4.785e-17
Cw62 sb sndps 1.4902e-16
Cw63 sb sndpsb 2.558e-17
Cw64 smdna0 sndna1 6.037e-17
Cw65 smdna0 sndps 1.869e-17
Cw66 sndna1 sndps 1.562e-17
Cw67 sndna1 sndpsb 2.173e-17
Cw68 sndps sndpsb 1.6043e-16
.ends sky130_fd_sc_hdll__mux2i_2
