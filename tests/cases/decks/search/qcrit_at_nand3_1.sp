* critical charge of sky130_fd_sc_hd__nand3_1 by ngspice bisection
.param MC_MM_SWITCH=0
.include /nokit/models_fet_tt.spice
.temp 25
.include /nokit/cells.spice
vdd vdd 0 1.8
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
Vc0_sl2 c0_Y c0__load2 0
Xc0_load2 c0__load2 vdd vdd 0 0 vdd vdd c0__lout2 sky130_fd_sc_hd__nand3_1
Vc0_sl3 c0_Y c0__load3 0
Xc0_load3 c0__load3 vdd vdd 0 0 vdd vdd c0__lout3 sky130_fd_sc_hd__nand3_1
Vc0_q c0__q 0 0
Bc0_is c0__is 0 V = -1*1e3*(i(Vc0_s0) + i(Vc0_s1) + i(Vc0_s2) + i(Vc0_sl0) + i(Vc0_sl1) + i(Vc0_sl2) + i(Vc0_sl3))
Vc0_shape c0__shape 0 EXP(0 1 {1e-10} 2e-12 {1e-10+2e-11} 1e-14)
Vc0_open c0__open 0 PWL(0 0 {1e-10+2e-11} 0 {1e-10+2.001e-11} 1)
Vc0_inj c0_Y_t1 c0__inj 0
Bc0_prompt c0__inj 0 I = min(v(c0__q), 4.12f)/1.801e-11*v(c0__shape)*max(0, min(1, (v(c0__inj)-v(0))/0.005))
Bc0_hold c0__inj 0 I = v(c0__open)*u(5 - v(c0__rev))*min(max(0, v(c0__is)*1e-3), max(0, v(c0__q) - 1e-15*v(c0__dq))/2e-12)
Bc0_window c0__window 0 V = v(c0__open)*min(1, max(0, v(c0__q) - 1e-15*v(c0__dq))/(2e-12*abs(v(c0__is)*1e-3) + 1e-30))
Bc0_reverse 0 c0__rev I = 0.0001*v(c0__open)*u(max(0, v(c0__q) - 1e-15*v(c0__dq)) - 1e-3*v(c0__q))*u(1e-06 - (v(c0__is)*1e-3))
Cc0_rev c0__rev 0 1f
Rc0_rev c0__rev 0 1e12
Bc0_count 0 c0__dq I = i(Vc0_inj)
Cc0_dq c0__dq 0 1f
Rc0_dq c0__dq 0 1e12
Bc0_rs c0__rs 0 V = -1*(i(Vc0_m0) + i(Vc0_s0) + i(Vc0_s1) + i(Vc0_s2))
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
Xc1_load2 c1_Y vdd vdd 0 0 vdd vdd c1__lout2 sky130_fd_sc_hd__nand3_1
Xc1_load3 c1_Y vdd vdd 0 0 vdd vdd c1__lout3 sky130_fd_sc_hd__nand3_1
Vc1_q c1__q 0 0
Bc1_is c1__is 0 V = -1*1e3*(i(Vc1_s0))
Vc1_shape c1__shape 0 EXP(0 1 {1e-10} 2e-12 {1e-10+2e-11} 1e-14)
Vc1_open c1__open 0 PWL(0 0 {1e-10+2e-11} 0 {1e-10+2.001e-11} 1)
Vc1_inj c1_a_109_47_t0 c1__inj 0
Bc1_prompt c1__inj 0 I = v(c1__q)/1.801e-11*v(c1__shape)*max(0, min(1, (v(c1__inj)-v(0))/0.005))
Bc1_hold c1__inj 0 I = v(c1__open)*u(5 - v(c1__rev))*min(max(0, v(c1__is)*1e-3), max(0, v(c1__q) - 1e-15*v(c1__dq))/2e-12)
Bc1_window c1__window 0 V = v(c1__open)*min(1, max(0, v(c1__q) - 1e-15*v(c1__dq))/(2e-12*abs(v(c1__is)*1e-3) + 1e-30))
Bc1_reverse 0 c1__rev I = 0.0001*v(c1__open)*u(max(0, v(c1__q) - 1e-15*v(c1__dq)) - 1e-3*v(c1__q))*u(1e-06 - (v(c1__is)*1e-3))
Cc1_rev c1__rev 0 1f
Rc1_rev c1__rev 0 1e12
Bc1_count 0 c1__dq I = i(Vc1_inj)
Cc1_dq c1__dq 0 1f
Rc1_dq c1__dq 0 1e12
Bc1_rs c1__rs 0 V = -1*(i(Vc1_m0) + i(Vc1_s0))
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
Vc2_sl2 c2_Y c2__load2 0
Xc2_load2 c2__load2 vdd vdd 0 0 vdd vdd c2__lout2 sky130_fd_sc_hd__nand3_1
Vc2_sl3 c2_Y c2__load3 0
Xc2_load3 c2__load3 vdd vdd 0 0 vdd vdd c2__lout3 sky130_fd_sc_hd__nand3_1
Vc2_q c2__q 0 0
Bc2_is c2__is 0 V = 1*1e3*(i(Vc2_s0) + i(Vc2_sl0) + i(Vc2_sl1) + i(Vc2_sl2) + i(Vc2_sl3))
Vc2_shape c2__shape 0 EXP(0 1 {1e-10} 2e-12 {1e-10+2e-11} 1e-14)
Vc2_open c2__open 0 PWL(0 0 {1e-10+2e-11} 0 {1e-10+2.001e-11} 1)
Vc2_inj c2__inj c2_Y_t2 0
Bc2_prompt vdd c2__inj I = min(v(c2__q), 6.5f)/1.801e-11*v(c2__shape)*max(0, min(1, (v(vdd)-v(c2__inj))/0.005))
Bc2_hold vdd c2__inj I = v(c2__open)*u(5 - v(c2__rev))*min(max(0, v(c2__is)*1e-3), max(0, v(c2__q) - 1e-15*v(c2__dq))/2e-12)
Bc2_window c2__window 0 V = v(c2__open)*min(1, max(0, v(c2__q) - 1e-15*v(c2__dq))/(2e-12*abs(v(c2__is)*1e-3) + 1e-30))
Bc2_reverse 0 c2__rev I = 0.0001*v(c2__open)*u(max(0, v(c2__q) - 1e-15*v(c2__dq)) - 1e-3*v(c2__q))*u(1e-06 - (v(c2__is)*1e-3))
Cc2_rev c2__rev 0 1f
Rc2_rev c2__rev 0 1e12
Bc2_count 0 c2__dq I = i(Vc2_inj)
Cc2_dq c2__dq 0 1f
Rc2_dq c2__dq 0 1e12
Bc2_rs c2__rs 0 V = 1*(i(Vc2_m0) + i(Vc2_m1) + i(Vc2_s0) + i(Vc2_m2))
Vc3_m0 c3_a_193_47_t0 c3__m0 0
Vc3_s0 c3_a_193_47_t1 c3__s0 0
Vc3_A c3_A 0 1.8
Vc3_B c3_B 0 0
Vc3_C c3_C 0 0
Xc3_0 vdd c3_B_t1 c3_Y_t0 vdd sky130_fd_pr__pfet_01v8_hvt ad=0.165 pd=1.33 as=0.135 ps=1.27 w=1 l=0.15
Xc3_1 c3_Y_t2 c3_A_t1 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.165 ps=1.33 w=1 l=0.15
Xc3_2 c3__m0 c3_B_t0 c3_a_109_47_t1 0 sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.08775 ps=0.92 w=0.65 l=0.15
Xc3_3 c3_Y_t1 c3_A_t0 c3__s0 0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.10725 ps=0.98 w=0.65 l=0.15
Xc3_4 c3_Y_t3 c3_C_t1 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
Xc3_5 c3_a_109_47_t0 c3_C_t0 0 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
Rc3_1 c3_Y_n1 c3_Y_t2 274.793
Rc3_2 c3_Y_n1 c3_Y_n0 205.28
Rc3_3 c3_Y c3_Y_t1 169.452
Rc3_4 c3_Y c3_Y_n1 67.4857
Rc3_5 c3_Y_n0 c3_Y_t0 26.5955
Rc3_6 c3_Y_n0 c3_Y_t3 26.5955
Rc3_12 c3_A_n0 c3_A_t1 232.214
Rc3_13 c3_A_n0 c3_A_t0 159.915
Rc3_14 c3_A c3_A_n0 154.272
Rc3_15 c3_B_n0 c3_B_t1 241.536
Rc3_16 c3_B_n0 c3_B_t0 169.237
Rc3_17 c3_B c3_B_n0 154.744
Rc3_18 c3_C_n0 c3_C_t1 230.363
Rc3_19 c3_C_n0 c3_C_t0 158.064
Rc3_20 c3_C c3_C_n0 154.097
Rc3_27 c3_a_193_47_t0 c3_a_193_47_t1 60.9236
Rc3_28 c3_a_109_47_t0 c3_a_109_47_t1 49.8467
Cc3_0 c3_A c3_B 8.228e-17
Cc3_1 c3_A 0 1.002e-17
Cc3_2 c3_A 0 2.30431e-17
Cc3_3 c3_A vdd 3.683e-17
Cc3_4 c3_A vdd 1.859e-17
Cc3_5 c3_A c3_Y 9.093e-17
Cc3_6 c3_A_n0 0 4.49808e-17
Cc3_7 c3_A_t0 0 1.59232e-17
Cc3_8 c3_A_t1 0 2.5473e-17
Cc3_9 c3_B c3_C 5.096e-17
Cc3_10 c3_B 0 1.159e-17
Cc3_11 c3_B 0 2.45129e-17
Cc3_12 c3_B vdd 2.678e-17
Cc3_13 c3_B vdd 1.942e-17
Cc3_14 c3_B c3_Y 1.4901e-16
Cc3_15 c3_B c3_a_193_47_t0 1.735e-18
Cc3_16 c3_B c3_a_193_47_t1 1.735e-18
Cc3_17 c3_B_n0 0 1.81419e-17
Cc3_18 c3_B_t0 0 8.39544e-18
Cc3_19 c3_B_t1 0 1.33698e-17
Cc3_20 c3_C 0 4.269e-17
Cc3_21 c3_C 0 3.01336e-17
Cc3_22 c3_C vdd 3.732e-17
Cc3_23 c3_C vdd 4.502e-17
Cc3_24 c3_C c3_Y 7.238e-17
Cc3_25 c3_C_n0 0 5.04722e-17
Cc3_26 c3_C_t0 0 1.66195e-17
Cc3_27 c3_C_t1 0 2.66147e-17
Cc3_29 0 vdd 5.19e-18
Cc3_30 0 vdd 4.161e-17
Cc3_31 0 c3_Y 1.8068e-16
Cc3_32 0 c3_a_109_47_t0 5.05e-19
Cc3_33 0 c3_a_109_47_t1 5.05e-19
Cc3_34 0 c3_a_193_47_t0 7.6e-19
Cc3_35 0 c3_a_193_47_t1 7.6e-19
Cc3_36 vdd 0 4.2757e-16
Cc3_38 vdd c3_Y 1.658e-17
Cc3_39 vdd 0 2.4152e-16
Cc3_40 vdd c3_Y 3.171e-16
Cc3_41 c3_Y 0 2.12079e-17
Cc3_42 c3_Y c3_a_109_47_t0 5.415e-18
Cc3_43 c3_Y c3_a_109_47_t1 5.415e-18
Cc3_44 c3_Y c3_a_193_47_t0 5.86e-18
Cc3_45 c3_Y c3_a_193_47_t1 5.86e-18
Cc3_46 c3_Y_n0 0 5.85508e-18
Cc3_47 c3_Y_n1 0 2.92093e-17
Cc3_48 c3_Y_t0 0 2.63393e-18
Cc3_49 c3_Y_t1 0 7.99666e-18
Cc3_50 c3_Y_t2 0 1.21032e-17
Cc3_51 c3_Y_t3 0 2.63393e-18
Xc3_load0 c3_Y vdd vdd 0 0 vdd vdd c3__lout0 sky130_fd_sc_hd__nand3_1
Xc3_load1 c3_Y vdd vdd 0 0 vdd vdd c3__lout1 sky130_fd_sc_hd__nand3_1
Xc3_load2 c3_Y vdd vdd 0 0 vdd vdd c3__lout2 sky130_fd_sc_hd__nand3_1
Xc3_load3 c3_Y vdd vdd 0 0 vdd vdd c3__lout3 sky130_fd_sc_hd__nand3_1
Vc3_q c3__q 0 0
Bc3_is c3__is 0 V = -1*1e3*(i(Vc3_s0))
Vc3_shape c3__shape 0 EXP(0 1 {1e-10} 2e-12 {1e-10+2e-11} 1e-14)
Vc3_open c3__open 0 PWL(0 0 {1e-10+2e-11} 0 {1e-10+2.001e-11} 1)
Vc3_inj c3_a_193_47_t0 c3__inj 0
Bc3_prompt c3__inj 0 I = min(v(c3__q), 1.75f)/1.801e-11*v(c3__shape)*max(0, min(1, (v(c3__inj)-v(0))/0.005))
Bc3_hold c3__inj 0 I = v(c3__open)*u(5 - v(c3__rev))*min(max(0, v(c3__is)*1e-3), max(0, v(c3__q) - 1e-15*v(c3__dq))/2e-12)
Bc3_window c3__window 0 V = v(c3__open)*min(1, max(0, v(c3__q) - 1e-15*v(c3__dq))/(2e-12*abs(v(c3__is)*1e-3) + 1e-30))
Bc3_reverse 0 c3__rev I = 0.0001*v(c3__open)*u(max(0, v(c3__q) - 1e-15*v(c3__dq)) - 1e-3*v(c3__q))*u(1e-06 - (v(c3__is)*1e-3))
Cc3_rev c3__rev 0 1f
Rc3_rev c3__rev 0 1e12
Bc3_count 0 c3__dq I = i(Vc3_inj)
Cc3_dq c3__dq 0 1f
Rc3_dq c3__dq 0 1e12
Bc3_rs c3__rs 0 V = -1*(i(Vc3_m0) + i(Vc3_s0))
.control
let lo_c0 = 0.418892f
let hi_c0 = 1.67557f
let lo_c1 = 0.1f
let hi_c1 = 0.4f
let lo_c2 = 0.418892f
let hi_c2 = 1.67557f
let lo_c3 = 0.1f
let hi_c3 = 0.4f
alter Vc0_q dc = $&lo_c0
alter Vc1_q dc = $&lo_c1
alter Vc2_q dc = $&lo_c2
alter Vc3_q dc = $&lo_c3
tran 1p 2.11e-09 0 1p
meas tran o_c0 min v(c0_Y) from=1e-10 to=2.1e-09
let t_c0 = o_c0 lt 0.9
if t_c0 eq 1
let hi_c0 = lo_c0
let lo_c0 = 0
end
meas tran o_c1 min v(c1_Y) from=1e-10 to=2.1e-09
let t_c1 = o_c1 lt 0.9
if t_c1 eq 1
let hi_c1 = lo_c1
let lo_c1 = 0
end
meas tran o_c2 max v(c2_Y) from=1e-10 to=2.1e-09
let t_c2 = o_c2 gt 0.9
if t_c2 eq 1
let hi_c2 = lo_c2
let lo_c2 = 0
end
meas tran o_c3 min v(c3_Y) from=1e-10 to=2.1e-09
let t_c3 = o_c3 lt 0.9
if t_c3 eq 1
let hi_c3 = lo_c3
let lo_c3 = 0
end
destroy all
repeat 9
let more = 0
alter Vc0_q dc = $&hi_c0
alter Vc1_q dc = $&hi_c1
alter Vc2_q dc = $&hi_c2
alter Vc3_q dc = $&hi_c3
tran 1p 2.11e-09 0 1p
meas tran o_c0 min v(c0_Y) from=1e-10 to=2.1e-09
let t_c0 = o_c0 lt 0.9
if t_c0 eq 0
let lo_c0 = hi_c0
if hi_c0 lt 100f
let hi_c0 = 2 * hi_c0
if hi_c0 gt 100f
let hi_c0 = 100f
end
let more = more + 1
end
end
meas tran o_c1 min v(c1_Y) from=1e-10 to=2.1e-09
let t_c1 = o_c1 lt 0.9
if t_c1 eq 0
let lo_c1 = hi_c1
if hi_c1 lt 100f
let hi_c1 = 2 * hi_c1
if hi_c1 gt 100f
let hi_c1 = 100f
end
let more = more + 1
end
end
meas tran o_c2 max v(c2_Y) from=1e-10 to=2.1e-09
let t_c2 = o_c2 gt 0.9
if t_c2 eq 0
let lo_c2 = hi_c2
if hi_c2 lt 100f
let hi_c2 = 2 * hi_c2
if hi_c2 gt 100f
let hi_c2 = 100f
end
let more = more + 1
end
end
meas tran o_c3 min v(c3_Y) from=1e-10 to=2.1e-09
let t_c3 = o_c3 lt 0.9
if t_c3 eq 0
let lo_c3 = hi_c3
if hi_c3 lt 100f
let hi_c3 = 2 * hi_c3
if hi_c3 gt 100f
let hi_c3 = 100f
end
let more = more + 1
end
end
destroy all
if more eq 0
break
end
end
repeat 11
let wide = 0
let mid_c0 = (lo_c0 + hi_c0) / 2
if hi_c0 - lo_c0 gt 0.05f
let wide = wide + 1
end
let mid_c1 = (lo_c1 + hi_c1) / 2
if hi_c1 - lo_c1 gt 0.05f
let wide = wide + 1
end
let mid_c2 = (lo_c2 + hi_c2) / 2
if hi_c2 - lo_c2 gt 0.05f
let wide = wide + 1
end
let mid_c3 = (lo_c3 + hi_c3) / 2
if hi_c3 - lo_c3 gt 0.05f
let wide = wide + 1
end
if wide eq 0
break
end
alter Vc0_q dc = $&mid_c0
alter Vc1_q dc = $&mid_c1
alter Vc2_q dc = $&mid_c2
alter Vc3_q dc = $&mid_c3
tran 1p 2.11e-09 0 1p
meas tran o_c0 min v(c0_Y) from=1e-10 to=2.1e-09
let t_c0 = o_c0 lt 0.9
if hi_c0 - lo_c0 gt 0.05f
if t_c0 eq 1
let hi_c0 = mid_c0
else
let lo_c0 = mid_c0
end
end
meas tran o_c1 min v(c1_Y) from=1e-10 to=2.1e-09
let t_c1 = o_c1 lt 0.9
if hi_c1 - lo_c1 gt 0.05f
if t_c1 eq 1
let hi_c1 = mid_c1
else
let lo_c1 = mid_c1
end
end
meas tran o_c2 max v(c2_Y) from=1e-10 to=2.1e-09
let t_c2 = o_c2 gt 0.9
if hi_c2 - lo_c2 gt 0.05f
if t_c2 eq 1
let hi_c2 = mid_c2
else
let lo_c2 = mid_c2
end
end
meas tran o_c3 min v(c3_Y) from=1e-10 to=2.1e-09
let t_c3 = o_c3 lt 0.9
if hi_c3 - lo_c3 gt 0.05f
if t_c3 eq 1
let hi_c3 = mid_c3
else
let lo_c3 = mid_c3
end
end
destroy all
end
alter Vc0_q dc = $&hi_c0
alter Vc1_q dc = $&hi_c1
alter Vc2_q dc = $&hi_c2
alter Vc3_q dc = $&hi_c3
tran 1p 2.11e-09 0 1p
meas tran o_c0 min v(c0_Y) from=1e-10 to=2.1e-09
let t_c0 = o_c0 lt 0.9
print lo_c0 hi_c0 t_c0
meas tran o_c1 min v(c1_Y) from=1e-10 to=2.1e-09
let t_c1 = o_c1 lt 0.9
print lo_c1 hi_c1 t_c1
meas tran o_c2 max v(c2_Y) from=1e-10 to=2.1e-09
let t_c2 = o_c2 gt 0.9
print lo_c2 hi_c2 t_c2
meas tran o_c3 min v(c3_Y) from=1e-10 to=2.1e-09
let t_c3 = o_c3 lt 0.9
print lo_c3 hi_c3 t_c3
destroy all
let at_c0 = 12.5f
let at_c1 = 100f
let at_c2 = 7.25f
let at_c3 = 3.05f
alter Vc0_q dc = $&at_c0
alter Vc1_q dc = $&at_c1
alter Vc2_q dc = $&at_c2
alter Vc3_q dc = $&at_c3
tran 1p 2.11e-09 0 1p
meas tran o_c0 min v(c0_Y) from=1e-10 to=2.1e-09
let t_c0 = o_c0 lt 0.9
let ta_c0 = t_c0
print ta_c0
meas tran o_c1 min v(c1_Y) from=1e-10 to=2.1e-09
let t_c1 = o_c1 lt 0.9
let ta_c1 = t_c1
print ta_c1
meas tran o_c2 max v(c2_Y) from=1e-10 to=2.1e-09
let t_c2 = o_c2 gt 0.9
let ta_c2 = t_c2
print ta_c2
meas tran o_c3 min v(c3_Y) from=1e-10 to=2.1e-09
let t_c3 = o_c3 lt 0.9
let ta_c3 = t_c3
print ta_c3
meas tran dq_c0 find v(c0__dq) at=2.1e-09
if t_c0 eq 1
meas tran tc_c0 when v(c0_Y)=0.9 fall=1 td=1e-10
meas tran qr_c0 integ v(c0__rs) from=1e-10 to=$&tc_c0
meas tran qi_c0 integ i(Vc0_inj) from=1e-10 to=$&tc_c0
end
meas tran dq_c1 find v(c1__dq) at=2.1e-09
if t_c1 eq 1
meas tran tc_c1 when v(c1_Y)=0.9 fall=1 td=1e-10
meas tran qr_c1 integ v(c1__rs) from=1e-10 to=$&tc_c1
meas tran qi_c1 integ i(Vc1_inj) from=1e-10 to=$&tc_c1
end
meas tran dq_c2 find v(c2__dq) at=2.1e-09
if t_c2 eq 1
meas tran tc_c2 when v(c2_Y)=0.9 rise=1 td=1e-10
meas tran qr_c2 integ v(c2__rs) from=1e-10 to=$&tc_c2
meas tran qi_c2 integ i(Vc2_inj) from=1e-10 to=$&tc_c2
end
meas tran dq_c3 find v(c3__dq) at=2.1e-09
if t_c3 eq 1
meas tran tc_c3 when v(c3_Y)=0.9 fall=1 td=1e-10
meas tran qr_c3 integ v(c3__rs) from=1e-10 to=$&tc_c3
meas tran qi_c3 integ i(Vc3_inj) from=1e-10 to=$&tc_c3
end
.endc
.end
