vdd vdd 0 1.8
VA c0_A 0 0
VB c0_B 0 0
VC c0_C 0 0
Xc0_0 vdd c0_B_t1 c0_Y_t0 vdd sky130_fd_pr__pfet_01v8_hvt ad=0.165 pd=1.33 as=0.135 ps=1.27 w=1 l=0.15
Xc0_1 c0_Y_t2 c0_A_t1 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.165 ps=1.33 w=1 l=0.15
Xc0_2 c0_a_193_47_t0 c0_B_t0 c0_a_109_47_t1 0 sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.08775 ps=0.92 w=0.65 l=0.15
Xc0_3 c0_Y_t1 c0_A_t0 c0_a_193_47_t1 0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.10725 ps=0.98 w=0.65 l=0.15
Xc0_4 c0_Y_t3 c0_C_t1 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
Xc0_5 c0_a_109_47_t0 c0_C_t0 0 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
Rc0_1 c0_Y_n1 c0_Y_t2 274.793
Rc0_2 c0_Y_n1 c0_Y_n0 205.28
Rc0_3 c0_Y c0_Y_t1 169.452
Rc0_4 c0_Y c0_Y_n1 67.4857
Rc0_5 c0_Y_n0 c0_Y_t0 26.5955
Rc0_6 c0_Y_n0 c0_Y_t3 26.5955
Rc0_12 c0_A_n0 c0_A_t1 232.214
Rc0_13 c0_A_n0 c0_A_t0 159.915
Rc0_14 c0_A c0_A_n0 154.272
Rc0_15 c0_B_n0 c0_B_t1 241.536
Rc0_16 c0_B_n0 c0_B_t0 169.237
Rc0_17 c0_B c0_B_n0 154.744
Rc0_18 c0_C_n0 c0_C_t1 230.363
Rc0_19 c0_C_n0 c0_C_t0 158.064
Rc0_20 c0_C c0_C_n0 154.097
Rc0_27 c0_a_193_47_t0 c0_a_193_47_t1 60.9236
Rc0_28 c0_a_109_47_t0 c0_a_109_47_t1 49.8467
Cc0_0 c0_A c0_B 8.228e-17
Cc0_1 c0_A 0 1.002e-17
Cc0_2 c0_A 0 2.30431e-17
Cc0_3 c0_A vdd 3.683e-17
Cc0_4 c0_A vdd 1.859e-17
Cc0_5 c0_A c0_Y 9.093e-17
Cc0_6 c0_A_n0 0 4.49808e-17
Cc0_7 c0_A_t0 0 1.59232e-17
Cc0_8 c0_A_t1 0 2.5473e-17
Cc0_9 c0_B c0_C 5.096e-17
Cc0_10 c0_B 0 1.159e-17
Cc0_11 c0_B 0 2.45129e-17
Cc0_12 c0_B vdd 2.678e-17
Cc0_13 c0_B vdd 1.942e-17
Cc0_14 c0_B c0_Y 1.4901e-16
Cc0_15 c0_B c0_a_193_47_t0 1.735e-18
Cc0_16 c0_B c0_a_193_47_t1 1.735e-18
Cc0_17 c0_B_n0 0 1.81419e-17
Cc0_18 c0_B_t0 0 8.39544e-18
Cc0_19 c0_B_t1 0 1.33698e-17
Cc0_20 c0_C 0 4.269e-17
Cc0_21 c0_C 0 3.01336e-17
Cc0_22 c0_C vdd 3.732e-17
Cc0_23 c0_C vdd 4.502e-17
Cc0_24 c0_C c0_Y 7.238e-17
Cc0_25 c0_C_n0 0 5.04722e-17
Cc0_26 c0_C_t0 0 1.66195e-17
Cc0_27 c0_C_t1 0 2.66147e-17
Cc0_29 0 vdd 5.19e-18
Cc0_30 0 vdd 4.161e-17
Cc0_31 0 c0_Y 1.8068e-16
Cc0_32 0 c0_a_109_47_t0 5.05e-19
Cc0_33 0 c0_a_109_47_t1 5.05e-19
Cc0_34 0 c0_a_193_47_t0 7.6e-19
Cc0_35 0 c0_a_193_47_t1 7.6e-19
Cc0_36 vdd 0 4.2757e-16
Cc0_38 vdd c0_Y 1.658e-17
Cc0_39 vdd 0 2.4152e-16
Cc0_40 vdd c0_Y 3.171e-16
Cc0_41 c0_Y 0 2.12079e-17
Cc0_42 c0_Y c0_a_109_47_t0 5.415e-18
Cc0_43 c0_Y c0_a_109_47_t1 5.415e-18
Cc0_44 c0_Y c0_a_193_47_t0 5.86e-18
Cc0_45 c0_Y c0_a_193_47_t1 5.86e-18
Cc0_46 c0_Y_n0 0 5.85508e-18
Cc0_47 c0_Y_n1 0 2.92093e-17
Cc0_48 c0_Y_t0 0 2.63393e-18
Cc0_49 c0_Y_t1 0 7.99666e-18
Cc0_50 c0_Y_t2 0 1.21032e-17
Cc0_51 c0_Y_t3 0 2.63393e-18
Xc0_load0 c0_Y vdd vdd 0 0 vdd vdd c0__lout0 sky130_fd_sc_hd__nand3_1
Xc0_load1 c0_Y vdd vdd 0 0 vdd vdd c0__lout1 sky130_fd_sc_hd__nand3_1
Xc0_load2 c0_Y vdd vdd 0 0 vdd vdd c0__lout2 sky130_fd_sc_hd__nand3_1
Xc0_load3 c0_Y vdd vdd 0 0 vdd vdd c0__lout3 sky130_fd_sc_hd__nand3_1