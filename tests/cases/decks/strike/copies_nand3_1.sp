Vc0_m0 c0_Y_t1 c0__m0 0
Vc0_s0 c0_Y_t0 c0__s0 0
Vc0_s1 c0_Y_t2 c0__s1 0
Vc0_s2 c0_Y_t3 c0__s2 0
Vc0_A c0_A 0 0
Vc0_B c0_B 0 1.8
Vc0_C c0_C 0 1.8
Xc0_0 vdd c0_B_t1 c0__s0 vdd sky130_fd_pr__pfet_01v8_hvt ad=0.165 pd=1.33 as=0.135 ps=1.27 w=1 l=0.15
Xc0_1 c0__s1 c0_A_t1 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.165 ps=1.33 w=1 l=0.15
Xc0_2 c0_a_193_47_t0 c0_B_t0 c0_a_109_47_t1 0 sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.08775 ps=0.92 w=0.65 l=0.15
Xc0_3 c0__m0 c0_A_t0 c0_a_193_47_t1 0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.10725 ps=0.98 w=0.65 l=0.15
Xc0_4 c0__s2 c0_C_t1 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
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
Vc0_sl0 c0_Y c0__load0 0
Xc0_load0 c0__load0 vdd vdd 0 0 vdd vdd c0__lout0 sky130_fd_sc_hd__nand3_1
Vc0_sl1 c0_Y c0__load1 0
Xc0_load1 c0__load1 vdd vdd 0 0 vdd vdd c0__lout1 sky130_fd_sc_hd__nand3_1
Vc1_m0 c1_a_109_47_t0 c1__m0 0
Vc1_s0 c1_a_109_47_t1 c1__s0 0
Vc1_A c1_A 0 1.8
Vc1_B c1_B 0 1.8
Vc1_C c1_C 0 0
Xc1_0 vdd c1_B_t1 c1_Y_t0 vdd sky130_fd_pr__pfet_01v8_hvt ad=0.165 pd=1.33 as=0.135 ps=1.27 w=1 l=0.15
Xc1_1 c1_Y_t2 c1_A_t1 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.165 ps=1.33 w=1 l=0.15
Xc1_2 c1_a_193_47_t0 c1_B_t0 c1__s0 0 sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.08775 ps=0.92 w=0.65 l=0.15
Xc1_3 c1_Y_t1 c1_A_t0 c1_a_193_47_t1 0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.10725 ps=0.98 w=0.65 l=0.15
Xc1_4 c1_Y_t3 c1_C_t1 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
Xc1_5 c1__m0 c1_C_t0 0 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
Rc1_1 c1_Y_n1 c1_Y_t2 274.793
Rc1_2 c1_Y_n1 c1_Y_n0 205.28
Rc1_3 c1_Y c1_Y_t1 169.452
Rc1_4 c1_Y c1_Y_n1 67.4857
Rc1_5 c1_Y_n0 c1_Y_t0 26.5955
Rc1_6 c1_Y_n0 c1_Y_t3 26.5955
Rc1_12 c1_A_n0 c1_A_t1 232.214
Rc1_13 c1_A_n0 c1_A_t0 159.915
Rc1_14 c1_A c1_A_n0 154.272
Rc1_15 c1_B_n0 c1_B_t1 241.536
Rc1_16 c1_B_n0 c1_B_t0 169.237
Rc1_17 c1_B c1_B_n0 154.744
Rc1_18 c1_C_n0 c1_C_t1 230.363
Rc1_19 c1_C_n0 c1_C_t0 158.064
Rc1_20 c1_C c1_C_n0 154.097
Rc1_27 c1_a_193_47_t0 c1_a_193_47_t1 60.9236
Rc1_28 c1_a_109_47_t0 c1_a_109_47_t1 49.8467
Cc1_0 c1_A c1_B 8.228e-17
Cc1_1 c1_A 0 1.002e-17
Cc1_2 c1_A 0 2.30431e-17
Cc1_3 c1_A vdd 3.683e-17
Cc1_4 c1_A vdd 1.859e-17
Cc1_5 c1_A c1_Y 9.093e-17
Cc1_6 c1_A_n0 0 4.49808e-17
Cc1_7 c1_A_t0 0 1.59232e-17
Cc1_8 c1_A_t1 0 2.5473e-17
Cc1_9 c1_B c1_C 5.096e-17
Cc1_10 c1_B 0 1.159e-17
Cc1_11 c1_B 0 2.45129e-17
Cc1_12 c1_B vdd 2.678e-17
Cc1_13 c1_B vdd 1.942e-17
Cc1_14 c1_B c1_Y 1.4901e-16
Cc1_15 c1_B c1_a_193_47_t0 1.735e-18
Cc1_16 c1_B c1_a_193_47_t1 1.735e-18
Cc1_17 c1_B_n0 0 1.81419e-17
Cc1_18 c1_B_t0 0 8.39544e-18
Cc1_19 c1_B_t1 0 1.33698e-17
Cc1_20 c1_C 0 4.269e-17
Cc1_21 c1_C 0 3.01336e-17
Cc1_22 c1_C vdd 3.732e-17
Cc1_23 c1_C vdd 4.502e-17
Cc1_24 c1_C c1_Y 7.238e-17
Cc1_25 c1_C_n0 0 5.04722e-17
Cc1_26 c1_C_t0 0 1.66195e-17
Cc1_27 c1_C_t1 0 2.66147e-17
Cc1_29 0 vdd 5.19e-18
Cc1_30 0 vdd 4.161e-17
Cc1_31 0 c1_Y 1.8068e-16
Cc1_32 0 c1_a_109_47_t0 5.05e-19
Cc1_33 0 c1_a_109_47_t1 5.05e-19
Cc1_34 0 c1_a_193_47_t0 7.6e-19
Cc1_35 0 c1_a_193_47_t1 7.6e-19
Cc1_36 vdd 0 4.2757e-16
Cc1_38 vdd c1_Y 1.658e-17
Cc1_39 vdd 0 2.4152e-16
Cc1_40 vdd c1_Y 3.171e-16
Cc1_41 c1_Y 0 2.12079e-17
Cc1_42 c1_Y c1_a_109_47_t0 5.415e-18
Cc1_43 c1_Y c1_a_109_47_t1 5.415e-18
Cc1_44 c1_Y c1_a_193_47_t0 5.86e-18
Cc1_45 c1_Y c1_a_193_47_t1 5.86e-18
Cc1_46 c1_Y_n0 0 5.85508e-18
Cc1_47 c1_Y_n1 0 2.92093e-17
Cc1_48 c1_Y_t0 0 2.63393e-18
Cc1_49 c1_Y_t1 0 7.99666e-18
Cc1_50 c1_Y_t2 0 1.21032e-17
Cc1_51 c1_Y_t3 0 2.63393e-18
Xc1_load0 c1_Y vdd vdd 0 0 vdd vdd c1__lout0 sky130_fd_sc_hd__nand3_1
Xc1_load1 c1_Y vdd vdd 0 0 vdd vdd c1__lout1 sky130_fd_sc_hd__nand3_1
Vc2_m0 c2_Y_t2 c2__m0 0
Vc2_m1 c2_Y_t0 c2__m1 0
Vc2_s0 c2_Y_t1 c2__s0 0
Vc2_m2 c2_Y_t3 c2__m2 0
Vc2_A c2_A 0 1.8
Vc2_B c2_B 0 1.8
Vc2_C c2_C 0 1.8
Xc2_0 vdd c2_B_t1 c2__m1 vdd sky130_fd_pr__pfet_01v8_hvt ad=0.165 pd=1.33 as=0.135 ps=1.27 w=1 l=0.15
Xc2_1 c2__m0 c2_A_t1 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.165 ps=1.33 w=1 l=0.15
Xc2_2 c2_a_193_47_t0 c2_B_t0 c2_a_109_47_t1 0 sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.08775 ps=0.92 w=0.65 l=0.15
Xc2_3 c2__s0 c2_A_t0 c2_a_193_47_t1 0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.10725 ps=0.98 w=0.65 l=0.15
Xc2_4 c2__m2 c2_C_t1 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
Xc2_5 c2_a_109_47_t0 c2_C_t0 0 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
Rc2_1 c2_Y_n1 c2_Y_t2 274.793
Rc2_2 c2_Y_n1 c2_Y_n0 205.28
Rc2_3 c2_Y c2_Y_t1 169.452
Rc2_4 c2_Y c2_Y_n1 67.4857
Rc2_5 c2_Y_n0 c2_Y_t0 26.5955
Rc2_6 c2_Y_n0 c2_Y_t3 26.5955
Rc2_12 c2_A_n0 c2_A_t1 232.214
Rc2_13 c2_A_n0 c2_A_t0 159.915
Rc2_14 c2_A c2_A_n0 154.272
Rc2_15 c2_B_n0 c2_B_t1 241.536
Rc2_16 c2_B_n0 c2_B_t0 169.237
Rc2_17 c2_B c2_B_n0 154.744
Rc2_18 c2_C_n0 c2_C_t1 230.363
Rc2_19 c2_C_n0 c2_C_t0 158.064
Rc2_20 c2_C c2_C_n0 154.097
Rc2_27 c2_a_193_47_t0 c2_a_193_47_t1 60.9236
Rc2_28 c2_a_109_47_t0 c2_a_109_47_t1 49.8467
Cc2_0 c2_A c2_B 8.228e-17
Cc2_1 c2_A 0 1.002e-17
Cc2_2 c2_A 0 2.30431e-17
Cc2_3 c2_A vdd 3.683e-17
Cc2_4 c2_A vdd 1.859e-17
Cc2_5 c2_A c2_Y 9.093e-17
Cc2_6 c2_A_n0 0 4.49808e-17
Cc2_7 c2_A_t0 0 1.59232e-17
Cc2_8 c2_A_t1 0 2.5473e-17
Cc2_9 c2_B c2_C 5.096e-17
Cc2_10 c2_B 0 1.159e-17
Cc2_11 c2_B 0 2.45129e-17
Cc2_12 c2_B vdd 2.678e-17
Cc2_13 c2_B vdd 1.942e-17
Cc2_14 c2_B c2_Y 1.4901e-16
Cc2_15 c2_B c2_a_193_47_t0 1.735e-18
Cc2_16 c2_B c2_a_193_47_t1 1.735e-18
Cc2_17 c2_B_n0 0 1.81419e-17
Cc2_18 c2_B_t0 0 8.39544e-18
Cc2_19 c2_B_t1 0 1.33698e-17
Cc2_20 c2_C 0 4.269e-17
Cc2_21 c2_C 0 3.01336e-17
Cc2_22 c2_C vdd 3.732e-17
Cc2_23 c2_C vdd 4.502e-17
Cc2_24 c2_C c2_Y 7.238e-17
Cc2_25 c2_C_n0 0 5.04722e-17
Cc2_26 c2_C_t0 0 1.66195e-17
Cc2_27 c2_C_t1 0 2.66147e-17
Cc2_29 0 vdd 5.19e-18
Cc2_30 0 vdd 4.161e-17
Cc2_31 0 c2_Y 1.8068e-16
Cc2_32 0 c2_a_109_47_t0 5.05e-19
Cc2_33 0 c2_a_109_47_t1 5.05e-19
Cc2_34 0 c2_a_193_47_t0 7.6e-19
Cc2_35 0 c2_a_193_47_t1 7.6e-19
Cc2_36 vdd 0 4.2757e-16
Cc2_38 vdd c2_Y 1.658e-17
Cc2_39 vdd 0 2.4152e-16
Cc2_40 vdd c2_Y 3.171e-16
Cc2_41 c2_Y 0 2.12079e-17
Cc2_42 c2_Y c2_a_109_47_t0 5.415e-18
Cc2_43 c2_Y c2_a_109_47_t1 5.415e-18
Cc2_44 c2_Y c2_a_193_47_t0 5.86e-18
Cc2_45 c2_Y c2_a_193_47_t1 5.86e-18
Cc2_46 c2_Y_n0 0 5.85508e-18
Cc2_47 c2_Y_n1 0 2.92093e-17
Cc2_48 c2_Y_t0 0 2.63393e-18
Cc2_49 c2_Y_t1 0 7.99666e-18
Cc2_50 c2_Y_t2 0 1.21032e-17
Cc2_51 c2_Y_t3 0 2.63393e-18
Vc2_sl0 c2_Y c2__load0 0
Xc2_load0 c2__load0 vdd vdd 0 0 vdd vdd c2__lout0 sky130_fd_sc_hd__nand3_1
Vc2_sl1 c2_Y c2__load1 0
Xc2_load1 c2__load1 vdd vdd 0 0 vdd vdd c2__lout1 sky130_fd_sc_hd__nand3_1
