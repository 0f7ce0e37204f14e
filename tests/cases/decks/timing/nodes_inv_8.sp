* node voltages of sky130_fd_sc_hd__inv_8 in every state
.param MC_MM_SWITCH=0
.include nokit/models_tt.spice
.temp 25
.include nokit/cells.spice
vdd vdd 0 1.8
Vc0_A c0_A 0 0
Xc0_0 vdd c0_A_t12 c0_Y_t10 vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
Xc0_1 c0_Y_t5 c0_A_t13 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
Xc0_2 c0_Y_t15 c0_A_t3 0 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
Xc0_3 c0_Y_t12 c0_A_t1 0 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
Xc0_4 vdd c0_A_t14 c0_Y_t2 vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
Xc0_5 c0_Y_t3 c0_A_t15 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
Xc0_6 c0_Y_t14 c0_A_t7 0 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
Xc0_7 vdd c0_A_t8 c0_Y_t13 vdd sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
Xc0_8 c0_Y_t11 c0_A_t5 0 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
Xc0_9 c0_Y_t7 c0_A_t9 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
Xc0_10 vdd c0_A_t10 c0_Y_t8 vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
Xc0_11 0 c0_A_t6 c0_Y_t6 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
Xc0_12 0 c0_A_t4 c0_Y_t4 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
Xc0_13 0 c0_A_t2 c0_Y_t0 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
Xc0_14 c0_Y_t9 c0_A_t11 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
Xc0_15 0 c0_A_t0 c0_Y_t1 0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
Rc0_33 c0_Y_n11 c0_Y_n6 205.28
Rc0_34 c0_Y_n10 c0_Y_n7 205.28
Rc0_35 c0_Y_n9 c0_Y_n8 205.28
Rc0_36 c0_Y_n1 c0_Y_n0 205.28
Rc0_37 c0_Y_n15 c0_Y_n2 99.1759
Rc0_38 c0_Y_n14 c0_Y_n3 99.1759
Rc0_39 c0_Y_n13 c0_Y_n4 99.1759
Rc0_40 c0_Y_n12 c0_Y_n5 99.1759
Rc0_41 c0_Y_n11 c0_Y_n10 38.4005
Rc0_42 c0_Y_n10 c0_Y_n9 38.4005
Rc0_43 c0_Y_n9 c0_Y_n1 38.4005
Rc0_44 c0_Y c0_Y_n11 36.4472
Rc0_45 c0_Y c0_Y_n1 34.4358
Rc0_46 c0_Y_n15 c0_Y_n14 34.3584
Rc0_47 c0_Y_n14 c0_Y_n13 34.3584
Rc0_48 c0_Y_n13 c0_Y_n12 34.3584
Rc0_49 c0_Y_n12 c0_Y 27.7875
Rc0_50 c0_Y_n6 c0_Y_t2 26.5955
Rc0_51 c0_Y_n6 c0_Y_t3 26.5955
Rc0_52 c0_Y_n7 c0_Y_t10 26.5955
Rc0_53 c0_Y_n7 c0_Y_t5 26.5955
Rc0_54 c0_Y_n8 c0_Y_t8 26.5955
Rc0_55 c0_Y_n8 c0_Y_t9 26.5955
Rc0_56 c0_Y_n0 c0_Y_t13 26.5955
Rc0_57 c0_Y_n0 c0_Y_t7 26.5955
Rc0_58 c0_Y c0_Y_n15 25.611
Rc0_59 c0_Y_n2 c0_Y_t1 24.9236
Rc0_60 c0_Y_n2 c0_Y_t12 24.9236
Rc0_61 c0_Y_n3 c0_Y_t0 24.9236
Rc0_62 c0_Y_n3 c0_Y_t15 24.9236
Rc0_63 c0_Y_n4 c0_Y_t4 24.9236
Rc0_64 c0_Y_n4 c0_Y_t11 24.9236
Rc0_65 c0_Y_n5 c0_Y_t6 24.9236
Rc0_66 c0_Y_n5 c0_Y_t14 24.9236
Rc0_100 c0_A_n3 c0_A_t8 212.081
Rc0_101 c0_A_n5 c0_A_t9 212.081
Rc0_102 c0_A_n2 c0_A_t10 212.081
Rc0_103 c0_A_n10 c0_A_t11 212.081
Rc0_104 c0_A_n1 c0_A_t12 212.081
Rc0_105 c0_A_n15 c0_A_t13 212.081
Rc0_106 c0_A_n17 c0_A_t14 212.081
Rc0_107 c0_A_n18 c0_A_t15 212.081
Rc0_108 c0_A c0_A_n19 163.264
Rc0_109 c0_A_n4 c0_A 152
Rc0_110 c0_A_n7 c0_A_n6 152
Rc0_111 c0_A_n9 c0_A_n8 152
Rc0_112 c0_A_n12 c0_A_n11 152
Rc0_113 c0_A_n14 c0_A_n13 152
Rc0_114 c0_A_n16 c0_A_n0 152
Rc0_115 c0_A_n3 c0_A_t0 139.78
Rc0_116 c0_A_n5 c0_A_t1 139.78
Rc0_117 c0_A_n2 c0_A_t2 139.78
Rc0_118 c0_A_n10 c0_A_t3 139.78
Rc0_119 c0_A_n1 c0_A_t4 139.78
Rc0_120 c0_A_n15 c0_A_t5 139.78
Rc0_121 c0_A_n17 c0_A_t6 139.78
Rc0_122 c0_A_n18 c0_A_t7 139.78
Rc0_123 c0_A_n4 c0_A_n3 30.6732
Rc0_124 c0_A_n5 c0_A_n4 30.6732
Rc0_125 c0_A_n6 c0_A_n5 30.6732
Rc0_126 c0_A_n6 c0_A_n2 30.6732
Rc0_127 c0_A_n9 c0_A_n2 30.6732
Rc0_128 c0_A_n10 c0_A_n9 30.6732
Rc0_129 c0_A_n11 c0_A_n10 30.6732
Rc0_130 c0_A_n11 c0_A_n1 30.6732
Rc0_131 c0_A_n14 c0_A_n1 30.6732
Rc0_132 c0_A_n15 c0_A_n14 30.6732
Rc0_133 c0_A_n16 c0_A_n15 30.6732
Rc0_134 c0_A_n17 c0_A_n16 30.6732
Rc0_135 c0_A_n19 c0_A_n17 30.6732
Rc0_136 c0_A_n19 c0_A_n18 30.6732
Rc0_137 c0_A_n7 c0_A 21.5045
Rc0_138 c0_A_n8 c0_A 19.4565
Rc0_139 c0_A_n12 c0_A 17.4085
Rc0_140 c0_A_n13 c0_A 15.3605
Rc0_141 c0_A c0_A_n0 13.3125
Rc0_142 c0_A c0_A_n0 10.2405
Rc0_143 c0_A_n13 c0_A 8.1925
Rc0_144 c0_A c0_A_n12 6.1445
Rc0_145 c0_A_n8 c0_A 4.0965
Rc0_146 c0_A c0_A_n7 2.0485
Cc0_0 c0_A 0 1.313e-16
Cc0_1 c0_A 0 5.72456e-17
Cc0_2 c0_A vdd 2.5409e-16
Cc0_3 c0_A vdd 1.5267e-16
Cc0_4 c0_A c0_Y 8.2932e-16
Cc0_5 c0_A_n0 0 7.80918e-18
Cc0_6 c0_A_n1 0 2.05653e-17
Cc0_7 c0_A_n10 0 2.05653e-17
Cc0_8 c0_A_n11 0 9.41175e-18
Cc0_9 c0_A_n12 0 7.80918e-18
Cc0_10 c0_A_n13 0 7.80918e-18
Cc0_11 c0_A_n14 0 9.41175e-18
Cc0_12 c0_A_n15 0 2.05653e-17
Cc0_13 c0_A_n16 0 9.41175e-18
Cc0_14 c0_A_n17 0 2.05653e-17
Cc0_15 c0_A_n18 0 1.92208e-17
Cc0_16 c0_A_n19 0 1.0056e-17
Cc0_17 c0_A_n2 0 2.05653e-17
Cc0_18 c0_A_n3 0 1.92208e-17
Cc0_19 c0_A_n4 0 9.41175e-18
Cc0_20 c0_A_n5 0 2.05653e-17
Cc0_21 c0_A_n6 0 9.41175e-18
Cc0_22 c0_A_n7 0 7.80918e-18
Cc0_23 c0_A_n8 0 7.80918e-18
Cc0_24 c0_A_n9 0 9.41175e-18
Cc0_25 c0_A_t0 0 8.40336e-18
Cc0_26 c0_A_t1 0 8.40336e-18
Cc0_27 c0_A_t10 0 1.42602e-17
Cc0_28 c0_A_t11 0 1.42602e-17
Cc0_29 c0_A_t12 0 1.42602e-17
Cc0_30 c0_A_t13 0 1.42602e-17
Cc0_31 c0_A_t14 0 1.42602e-17
Cc0_32 c0_A_t15 0 1.42602e-17
Cc0_33 c0_A_t2 0 8.40336e-18
Cc0_34 c0_A_t3 0 8.40336e-18
Cc0_35 c0_A_t4 0 8.40336e-18
Cc0_36 c0_A_t5 0 8.40336e-18
Cc0_37 c0_A_t6 0 8.40336e-18
Cc0_38 c0_A_t7 0 8.40336e-18
Cc0_39 c0_A_t8 0 1.42602e-17
Cc0_40 c0_A_t9 0 1.42602e-17
Cc0_42 0 vdd 7.93e-18
Cc0_43 0 vdd 8.543e-17
Cc0_44 0 c0_Y 5.7481e-16
Cc0_45 vdd 0 8.7055e-16
Cc0_47 vdd c0_Y 3.479e-17
Cc0_48 vdd 0 4.2874e-16
Cc0_49 vdd c0_Y 7.8026e-16
Cc0_50 c0_Y 0 1.19346e-17
Cc0_51 c0_Y_n0 0 3.61083e-18
Cc0_52 c0_Y_n1 0 1.0405e-17
Cc0_53 c0_Y_n10 0 9.42725e-18
Cc0_54 c0_Y_n11 0 1.04372e-17
Cc0_55 c0_Y_n12 0 7.6243e-18
Cc0_56 c0_Y_n13 0 7.20071e-18
Cc0_57 c0_Y_n14 0 7.20071e-18
Cc0_58 c0_Y_n15 0 7.57975e-18
Cc0_59 c0_Y_n2 0 2.40462e-18
Cc0_60 c0_Y_n3 0 2.40462e-18
Cc0_61 c0_Y_n4 0 2.40462e-18
Cc0_62 c0_Y_n5 0 2.40462e-18
Cc0_63 c0_Y_n6 0 3.61083e-18
Cc0_64 c0_Y_n7 0 3.61083e-18
Cc0_65 c0_Y_n8 0 3.61083e-18
Cc0_66 c0_Y_n9 0 9.42725e-18
Cc0_67 c0_Y_t0 0 1.05583e-18
Cc0_68 c0_Y_t1 0 1.05583e-18
Cc0_69 c0_Y_t10 0 1.62435e-18
Cc0_70 c0_Y_t11 0 1.05583e-18
Cc0_71 c0_Y_t12 0 1.05583e-18
Cc0_72 c0_Y_t13 0 1.62435e-18
Cc0_73 c0_Y_t14 0 1.05583e-18
Cc0_74 c0_Y_t15 0 1.05583e-18
Cc0_75 c0_Y_t2 0 1.62435e-18
Cc0_76 c0_Y_t3 0 1.62435e-18
Cc0_77 c0_Y_t4 0 1.05583e-18
Cc0_78 c0_Y_t5 0 1.62435e-18
Cc0_79 c0_Y_t6 0 1.05583e-18
Cc0_80 c0_Y_t7 0 1.62435e-18
Cc0_81 c0_Y_t8 0 1.62435e-18
Cc0_82 c0_Y_t9 0 1.62435e-18
Xc0_load0 c0_Y 0 0 vdd vdd c0__lout0 sky130_fd_sc_hd__inv_8
Xc0_load1 c0_Y 0 0 vdd vdd c0__lout1 sky130_fd_sc_hd__inv_8
Xc0_load2 c0_Y 0 0 vdd vdd c0__lout2 sky130_fd_sc_hd__inv_8
Xc0_load3 c0_Y 0 0 vdd vdd c0__lout3 sky130_fd_sc_hd__inv_8
Vc1_A c1_A 0 1.8
Xc1_0 vdd c1_A_t12 c1_Y_t10 vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
Xc1_1 c1_Y_t5 c1_A_t13 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
Xc1_2 c1_Y_t15 c1_A_t3 0 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
Xc1_3 c1_Y_t12 c1_A_t1 0 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
Xc1_4 vdd c1_A_t14 c1_Y_t2 vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
Xc1_5 c1_Y_t3 c1_A_t15 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
Xc1_6 c1_Y_t14 c1_A_t7 0 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
Xc1_7 vdd c1_A_t8 c1_Y_t13 vdd sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
Xc1_8 c1_Y_t11 c1_A_t5 0 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
Xc1_9 c1_Y_t7 c1_A_t9 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
Xc1_10 vdd c1_A_t10 c1_Y_t8 vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
Xc1_11 0 c1_A_t6 c1_Y_t6 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
Xc1_12 0 c1_A_t4 c1_Y_t4 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
Xc1_13 0 c1_A_t2 c1_Y_t0 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
Xc1_14 c1_Y_t9 c1_A_t11 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
Xc1_15 0 c1_A_t0 c1_Y_t1 0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
Rc1_33 c1_Y_n11 c1_Y_n6 205.28
Rc1_34 c1_Y_n10 c1_Y_n7 205.28
Rc1_35 c1_Y_n9 c1_Y_n8 205.28
Rc1_36 c1_Y_n1 c1_Y_n0 205.28
Rc1_37 c1_Y_n15 c1_Y_n2 99.1759
Rc1_38 c1_Y_n14 c1_Y_n3 99.1759
Rc1_39 c1_Y_n13 c1_Y_n4 99.1759
Rc1_40 c1_Y_n12 c1_Y_n5 99.1759
Rc1_41 c1_Y_n11 c1_Y_n10 38.4005
Rc1_42 c1_Y_n10 c1_Y_n9 38.4005
Rc1_43 c1_Y_n9 c1_Y_n1 38.4005
Rc1_44 c1_Y c1_Y_n11 36.4472
Rc1_45 c1_Y c1_Y_n1 34.4358
Rc1_46 c1_Y_n15 c1_Y_n14 34.3584
Rc1_47 c1_Y_n14 c1_Y_n13 34.3584
Rc1_48 c1_Y_n13 c1_Y_n12 34.3584
Rc1_49 c1_Y_n12 c1_Y 27.7875
Rc1_50 c1_Y_n6 c1_Y_t2 26.5955
Rc1_51 c1_Y_n6 c1_Y_t3 26.5955
Rc1_52 c1_Y_n7 c1_Y_t10 26.5955
Rc1_53 c1_Y_n7 c1_Y_t5 26.5955
Rc1_54 c1_Y_n8 c1_Y_t8 26.5955
Rc1_55 c1_Y_n8 c1_Y_t9 26.5955
Rc1_56 c1_Y_n0 c1_Y_t13 26.5955
Rc1_57 c1_Y_n0 c1_Y_t7 26.5955
Rc1_58 c1_Y c1_Y_n15 25.611
Rc1_59 c1_Y_n2 c1_Y_t1 24.9236
Rc1_60 c1_Y_n2 c1_Y_t12 24.9236
Rc1_61 c1_Y_n3 c1_Y_t0 24.9236
Rc1_62 c1_Y_n3 c1_Y_t15 24.9236
Rc1_63 c1_Y_n4 c1_Y_t4 24.9236
Rc1_64 c1_Y_n4 c1_Y_t11 24.9236
Rc1_65 c1_Y_n5 c1_Y_t6 24.9236
Rc1_66 c1_Y_n5 c1_Y_t14 24.9236
Rc1_100 c1_A_n3 c1_A_t8 212.081
Rc1_101 c1_A_n5 c1_A_t9 212.081
Rc1_102 c1_A_n2 c1_A_t10 212.081
Rc1_103 c1_A_n10 c1_A_t11 212.081
Rc1_104 c1_A_n1 c1_A_t12 212.081
Rc1_105 c1_A_n15 c1_A_t13 212.081
Rc1_106 c1_A_n17 c1_A_t14 212.081
Rc1_107 c1_A_n18 c1_A_t15 212.081
Rc1_108 c1_A c1_A_n19 163.264
Rc1_109 c1_A_n4 c1_A 152
Rc1_110 c1_A_n7 c1_A_n6 152
Rc1_111 c1_A_n9 c1_A_n8 152
Rc1_112 c1_A_n12 c1_A_n11 152
Rc1_113 c1_A_n14 c1_A_n13 152
Rc1_114 c1_A_n16 c1_A_n0 152
Rc1_115 c1_A_n3 c1_A_t0 139.78
Rc1_116 c1_A_n5 c1_A_t1 139.78
Rc1_117 c1_A_n2 c1_A_t2 139.78
Rc1_118 c1_A_n10 c1_A_t3 139.78
Rc1_119 c1_A_n1 c1_A_t4 139.78
Rc1_120 c1_A_n15 c1_A_t5 139.78
Rc1_121 c1_A_n17 c1_A_t6 139.78
Rc1_122 c1_A_n18 c1_A_t7 139.78
Rc1_123 c1_A_n4 c1_A_n3 30.6732
Rc1_124 c1_A_n5 c1_A_n4 30.6732
Rc1_125 c1_A_n6 c1_A_n5 30.6732
Rc1_126 c1_A_n6 c1_A_n2 30.6732
Rc1_127 c1_A_n9 c1_A_n2 30.6732
Rc1_128 c1_A_n10 c1_A_n9 30.6732
Rc1_129 c1_A_n11 c1_A_n10 30.6732
Rc1_130 c1_A_n11 c1_A_n1 30.6732
Rc1_131 c1_A_n14 c1_A_n1 30.6732
Rc1_132 c1_A_n15 c1_A_n14 30.6732
Rc1_133 c1_A_n16 c1_A_n15 30.6732
Rc1_134 c1_A_n17 c1_A_n16 30.6732
Rc1_135 c1_A_n19 c1_A_n17 30.6732
Rc1_136 c1_A_n19 c1_A_n18 30.6732
Rc1_137 c1_A_n7 c1_A 21.5045
Rc1_138 c1_A_n8 c1_A 19.4565
Rc1_139 c1_A_n12 c1_A 17.4085
Rc1_140 c1_A_n13 c1_A 15.3605
Rc1_141 c1_A c1_A_n0 13.3125
Rc1_142 c1_A c1_A_n0 10.2405
Rc1_143 c1_A_n13 c1_A 8.1925
Rc1_144 c1_A c1_A_n12 6.1445
Rc1_145 c1_A_n8 c1_A 4.0965
Rc1_146 c1_A c1_A_n7 2.0485
Cc1_0 c1_A 0 1.313e-16
Cc1_1 c1_A 0 5.72456e-17
Cc1_2 c1_A vdd 2.5409e-16
Cc1_3 c1_A vdd 1.5267e-16
Cc1_4 c1_A c1_Y 8.2932e-16
Cc1_5 c1_A_n0 0 7.80918e-18
Cc1_6 c1_A_n1 0 2.05653e-17
Cc1_7 c1_A_n10 0 2.05653e-17
Cc1_8 c1_A_n11 0 9.41175e-18
Cc1_9 c1_A_n12 0 7.80918e-18
Cc1_10 c1_A_n13 0 7.80918e-18
Cc1_11 c1_A_n14 0 9.41175e-18
Cc1_12 c1_A_n15 0 2.05653e-17
Cc1_13 c1_A_n16 0 9.41175e-18
Cc1_14 c1_A_n17 0 2.05653e-17
Cc1_15 c1_A_n18 0 1.92208e-17
Cc1_16 c1_A_n19 0 1.0056e-17
Cc1_17 c1_A_n2 0 2.05653e-17
Cc1_18 c1_A_n3 0 1.92208e-17
Cc1_19 c1_A_n4 0 9.41175e-18
Cc1_20 c1_A_n5 0 2.05653e-17
Cc1_21 c1_A_n6 0 9.41175e-18
Cc1_22 c1_A_n7 0 7.80918e-18
Cc1_23 c1_A_n8 0 7.80918e-18
Cc1_24 c1_A_n9 0 9.41175e-18
Cc1_25 c1_A_t0 0 8.40336e-18
Cc1_26 c1_A_t1 0 8.40336e-18
Cc1_27 c1_A_t10 0 1.42602e-17
Cc1_28 c1_A_t11 0 1.42602e-17
Cc1_29 c1_A_t12 0 1.42602e-17
Cc1_30 c1_A_t13 0 1.42602e-17
Cc1_31 c1_A_t14 0 1.42602e-17
Cc1_32 c1_A_t15 0 1.42602e-17
Cc1_33 c1_A_t2 0 8.40336e-18
Cc1_34 c1_A_t3 0 8.40336e-18
Cc1_35 c1_A_t4 0 8.40336e-18
Cc1_36 c1_A_t5 0 8.40336e-18
Cc1_37 c1_A_t6 0 8.40336e-18
Cc1_38 c1_A_t7 0 8.40336e-18
Cc1_39 c1_A_t8 0 1.42602e-17
Cc1_40 c1_A_t9 0 1.42602e-17
Cc1_42 0 vdd 7.93e-18
Cc1_43 0 vdd 8.543e-17
Cc1_44 0 c1_Y 5.7481e-16
Cc1_45 vdd 0 8.7055e-16
Cc1_47 vdd c1_Y 3.479e-17
Cc1_48 vdd 0 4.2874e-16
Cc1_49 vdd c1_Y 7.8026e-16
Cc1_50 c1_Y 0 1.19346e-17
Cc1_51 c1_Y_n0 0 3.61083e-18
Cc1_52 c1_Y_n1 0 1.0405e-17
Cc1_53 c1_Y_n10 0 9.42725e-18
Cc1_54 c1_Y_n11 0 1.04372e-17
Cc1_55 c1_Y_n12 0 7.6243e-18
Cc1_56 c1_Y_n13 0 7.20071e-18
Cc1_57 c1_Y_n14 0 7.20071e-18
Cc1_58 c1_Y_n15 0 7.57975e-18
Cc1_59 c1_Y_n2 0 2.40462e-18
Cc1_60 c1_Y_n3 0 2.40462e-18
Cc1_61 c1_Y_n4 0 2.40462e-18
Cc1_62 c1_Y_n5 0 2.40462e-18
Cc1_63 c1_Y_n6 0 3.61083e-18
Cc1_64 c1_Y_n7 0 3.61083e-18
Cc1_65 c1_Y_n8 0 3.61083e-18
Cc1_66 c1_Y_n9 0 9.42725e-18
Cc1_67 c1_Y_t0 0 1.05583e-18
Cc1_68 c1_Y_t1 0 1.05583e-18
Cc1_69 c1_Y_t10 0 1.62435e-18
Cc1_70 c1_Y_t11 0 1.05583e-18
Cc1_71 c1_Y_t12 0 1.05583e-18
Cc1_72 c1_Y_t13 0 1.62435e-18
Cc1_73 c1_Y_t14 0 1.05583e-18
Cc1_74 c1_Y_t15 0 1.05583e-18
Cc1_75 c1_Y_t2 0 1.62435e-18
Cc1_76 c1_Y_t3 0 1.62435e-18
Cc1_77 c1_Y_t4 0 1.05583e-18
Cc1_78 c1_Y_t5 0 1.62435e-18
Cc1_79 c1_Y_t6 0 1.05583e-18
Cc1_80 c1_Y_t7 0 1.62435e-18
Cc1_81 c1_Y_t8 0 1.62435e-18
Cc1_82 c1_Y_t9 0 1.62435e-18
Xc1_load0 c1_Y 0 0 vdd vdd c1__lout0 sky130_fd_sc_hd__inv_8
Xc1_load1 c1_Y 0 0 vdd vdd c1__lout1 sky130_fd_sc_hd__inv_8
Xc1_load2 c1_Y 0 0 vdd vdd c1__lout2 sky130_fd_sc_hd__inv_8
Xc1_load3 c1_Y 0 0 vdd vdd c1__lout3 sky130_fd_sc_hd__inv_8
.control
op
let c0__y = v(c0_Y)
print c0__y
let c0__a = v(c0_A)
print c0__a
let c1__y = v(c1_Y)
print c1__y
let c1__a = v(c1_A)
print c1__a
.endc
.end
