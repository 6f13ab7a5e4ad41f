* sky130_fd_sc_hdll__nand2_1, extracted by Magic
.subckt sky130_fd_sc_hdll__nand2_1 A B VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.54 as=0.145 ps=1.29 w=1 l=0.18
X1 Y A snda VNB sky130_fd_pr__nfet_01v8 ad=0.2015 pd=1.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 snda B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.2015 ps=1.92 w=0.65 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.27 ps=2.54 w=1 l=0.18
Cw0 A B 5.013e-17
Cw1 A VGND 1.062e-17
Cw2 A VNB 1.1312e-16
Cw3 A VPB 4.346e-17
Cw4 A VPWR 5.485e-17
Cw5 A Y 9.197e-17
Cw6 B VGND 5.504e-17
Cw7 B VNB 1.1835e-16
Cw8 B VPB 4.208e-17
Cw9 B VPWR 5.172e-17
Cw10 B Y 5.173e-17
Cw11 VGND VNB 2.866e-16
Cw12 VGND VPB 1.1e-17
Cw13 VGND VPWR 4.44e-17
Cw14 VGND Y 1.415e-16
Cw15 VGND snda 1.99e-18
Cw16 VNB VPB 4.2757e-16
Cw17 VNB VPWR 2.7484e-16
Cw18 VNB Y 5.482e-17
Cw19 VPB VPWR 8.379e-17
Cw20 VPB Y 7.02e-18
Cw21 VPWR Y 2.0778e-16
Cw22 Y snda 9.37e-18
.ends sky130_fd_sc_hdll__nand2_1
