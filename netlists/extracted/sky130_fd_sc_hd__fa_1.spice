* sky130_fd_sc_hd__fa_1, extracted by Magic
.subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
X0 a_76_199 B a_208_47 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.063 ps=0.72 w=0.42 l=0.15
X1 VGND A a_382_47 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X2 a_738_413 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.06195 pd=0.715 as=0.0567 ps=0.69 w=0.42 l=0.15
X3 a_1091_47 CIN a_995_47 VNB sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.0693 ps=0.75 w=0.42 l=0.15
X4 VPWR CIN a_738_413 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X5 a_382_413 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X6 a_1163_47 B a_1091_47 VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0441 ps=0.63 w=0.42 l=0.15
X7 VPWR A a_382_413 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X8 a_995_47 a_76_199 a_738_47 VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.06195 ps=0.715 w=0.42 l=0.15
X9 a_382_413 CIN a_76_199 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X10 SUM a_995_47 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.10235 ps=0.995 w=0.65 l=0.15
X11 a_208_47 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.10235 ps=0.995 w=0.42 l=0.15
X12 VGND CIN a_738_47 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X13 a_76_199 B a_208_413 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.063 ps=0.72 w=0.42 l=0.15
X14 a_208_413 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.063 pd=0.72 as=0.14785 ps=1.345 w=0.42 l=0.15
X15 a_738_413 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X16 VGND A a_1163_47 VNB sky130_fd_pr__nfet_01v8 ad=0.10235 pd=0.995 as=0.0693 ps=0.75 w=0.42 l=0.15
X17 a_738_47 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X18 a_738_47 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.06195 pd=0.715 as=0.0567 ps=0.69 w=0.42 l=0.15
X19 a_1163_413 B a_1091_413 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0693 pd=0.75 as=0.0441 ps=0.63 w=0.42 l=0.15
X20 VPWR A a_1163_413 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14785 pd=1.345 as=0.0693 ps=0.75 w=0.42 l=0.15
X21 a_382_47 CIN a_76_199 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X22 a_382_47 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X23 SUM a_995_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.14785 ps=1.345 w=1 l=0.15
X24 a_995_47 a_76_199 a_738_413 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0693 pd=0.75 as=0.06195 ps=0.715 w=0.42 l=0.15
X25 VPWR a_76_199 COUT VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14785 pd=1.345 as=0.26 ps=2.52 w=1 l=0.15
X26 a_1091_413 CIN a_995_47 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0441 pd=0.63 as=0.0693 ps=0.75 w=0.42 l=0.15
X27 VGND a_76_199 COUT VNB sky130_fd_pr__nfet_01v8 ad=0.10235 pd=0.995 as=0.169 ps=1.82 w=0.65 l=0.15
Cw0 A B 7.7613e-16
Cw1 A CIN 4.5593e-16
Cw2 A COUT 4.08e-18
Cw3 A SUM 6.46e-18
Cw4 A VGND 1.0679e-16
Cw5 A VNB 3.5602e-16
Cw6 A VPB 2.7963e-16
Cw7 A VPWR 7.536e-17
Cw8 A a_382_413 1.295e-17
Cw9 A a_382_47 4.202e-17
Cw10 A a_738_413 1.356e-17
Cw11 A a_738_47 4.635e-17
Cw12 A a_76_199 7.3471e-16
Cw13 A a_995_47 1.6271e-16
Cw14 B CIN 6.1431e-16
Cw15 B SUM 1.11e-18
Cw16 B VGND 4.85e-17
Cw17 B VNB 3.3269e-16
Cw18 B VPB 3.4113e-16
Cw19 B VPWR 2.5597e-16
Cw20 B a_382_413 3.477e-17
Cw21 B a_382_47 1.97e-17
Cw22 B a_738_413 1.902e-17
Cw23 B a_738_47 6.83e-18
Cw24 B a_76_199 1.314e-16
Cw25 B a_995_47 8.206e-17
Cw26 CIN VGND 6.215e-17
Cw27 CIN VNB 2.1726e-16
Cw28 CIN VPB 2.3612e-16
Cw29 CIN VPWR 5.928e-17
Cw30 CIN a_382_413 9.056e-17
Cw31 CIN a_382_47 3.483e-17
Cw32 CIN a_738_413 8.147e-17
Cw33 CIN a_738_47 4.708e-17
Cw34 CIN a_76_199 2.1615e-16
Cw35 CIN a_995_47 5.108e-17
Cw36 COUT VGND 5.723e-17
Cw37 COUT VNB 9.084e-17
Cw38 COUT VPB 1.205e-17
Cw39 COUT VPWR 6.674e-17
Cw40 COUT a_76_199 1.3365e-16
Cw41 SUM VGND 7.256e-17
Cw42 SUM VNB 9.596e-17
Cw43 SUM VPB 2.035e-17
Cw44 SUM VPWR 7.595e-17
Cw45 SUM a_995_47 1.4808e-16
Cw46 VGND VNB 8.0079e-16
Cw47 VGND VPB 5.42e-18
Cw48 VGND VPWR 4.264e-17
Cw49 VGND a_1163_47 1.97e-18
Cw50 VGND a_208_47 2.17e-18
Cw51 VGND a_382_47 1.4409e-16
Cw52 VGND a_738_47 1.4966e-16
Cw53 VGND a_76_199 4.193e-16
Cw54 VGND a_995_47 2.0257e-16
Cw55 VNB VPB 1.49072e-15
Cw56 VNB VPWR 6.4537e-16
Cw57 VNB a_382_47 1.196e-17
Cw58 VNB a_738_47 1.141e-17
Cw59 VNB a_76_199 2.0801e-16
Cw60 VNB a_995_47 1.0043e-16
Cw61 VPB VPWR 1.7792e-16
Cw62 VPB a_382_413 1.492e-17
Cw63 VPB a_382_47 1.39e-18
Cw64 VPB a_738_413 1.571e-17
Cw65 VPB a_76_199 1.0634e-16
Cw66 VPB a_995_47 5.32e-17
Cw67 VPWR a_382_413 1.5236e-16
Cw68 VPWR a_738_413 1.4792e-16
Cw69 VPWR a_76_199 1.933e-16
Cw70 VPWR a_995_47 2.1624e-16
Cw71 a_1091_413 a_995_47 4.87e-18
Cw72 a_1091_47 a_995_47 5.59e-18
Cw73 a_1163_413 a_995_47 7.58e-18
Cw74 a_1163_47 a_995_47 7.92e-18
Cw75 a_208_413 a_76_199 6.82e-18
Cw76 a_208_47 a_76_199 6.96e-18
Cw77 a_382_413 a_738_413 9.85e-18
Cw78 a_382_413 a_76_199 3.066e-17
Cw79 a_382_47 a_738_47 8.54e-18
Cw80 a_382_47 a_76_199 6.661e-17
Cw81 a_738_413 a_76_199 5.32e-18
Cw82 a_738_413 a_995_47 2.372e-17
Cw83 a_738_47 a_76_199 3.768e-17
Cw84 a_738_47 a_995_47 2.39e-17
Cw85 a_76_199 a_995_47 5.191e-17
.ends sky130_fd_sc_hd__fa_1
