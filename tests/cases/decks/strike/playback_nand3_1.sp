* playback of nand3_1
.param MC_MM_SWITCH=0
.include /nokit/models_fet_tt.spice
.temp 25
.include /nokit/cells.spice
vdd vdd 0 1.8
.include /nokit/models/nand3_1/Y_A0B1C1.spice
.include /nokit/models/nand3_1/a_109_47_A1B1C0.spice
Vc0_A c0_A 0 0
Vc0_B c0_B 0 1.8
Vc0_C c0_C 0 1.8
Xc0_dut c0_A c0_B c0_C 0 0 vdd vdd c0_Y efset_nand3_1_Y_A0B1C1_cell qcoll=25 tstrike=1e-10
Xc0_load0 c0_Y vdd vdd 0 0 vdd vdd c0__lout0 sky130_fd_sc_hd__nand3_1
Xc0_load1 c0_Y vdd vdd 0 0 vdd vdd c0__lout1 sky130_fd_sc_hd__nand3_1
Xc0_load2 c0_Y vdd vdd 0 0 vdd vdd c0__lout2 sky130_fd_sc_hd__nand3_1
Xc0_load3 c0_Y vdd vdd 0 0 vdd vdd c0__lout3 sky130_fd_sc_hd__nand3_1
Vc1_A c1_A 0 1.8
Vc1_B c1_B 0 1.8
Vc1_C c1_C 0 0
Xc1_dut c1_A c1_B c1_C 0 0 vdd vdd c1_Y efset_nand3_1_a_109_47_A1B1C0_cell qcoll=25 tstrike=1e-10
Xc1_load0 c1_Y vdd vdd 0 0 vdd vdd c1__lout0 sky130_fd_sc_hd__nand3_1
Xc1_load1 c1_Y vdd vdd 0 0 vdd vdd c1__lout1 sky130_fd_sc_hd__nand3_1
Xc1_load2 c1_Y vdd vdd 0 0 vdd vdd c1__lout2 sky130_fd_sc_hd__nand3_1
Xc1_load3 c1_Y vdd vdd 0 0 vdd vdd c1__lout3 sky130_fd_sc_hd__nand3_1
Vc2_A c2_A 0 0
Vc2_B c2_B 0 1.8
Vc2_C c2_C 0 1.8
Xc2_dut c2_A c2_B c2_C 0 0 vdd vdd c2_Y efset_nand3_1_Y_A0B1C1_messenger_cell qcoll=25 tstrike=1e-10
Xc2_load0 c2_Y vdd vdd 0 0 vdd vdd c2__lout0 sky130_fd_sc_hd__nand3_1
Xc2_load1 c2_Y vdd vdd 0 0 vdd vdd c2__lout1 sky130_fd_sc_hd__nand3_1
Xc2_load2 c2_Y vdd vdd 0 0 vdd vdd c2__lout2 sky130_fd_sc_hd__nand3_1
Xc2_load3 c2_Y vdd vdd 0 0 vdd vdd c2__lout3 sky130_fd_sc_hd__nand3_1
Vc3_A c3_A 0 1.8
Vc3_B c3_B 0 1.8
Vc3_C c3_C 0 0
Xc3_dut c3_A c3_B c3_C 0 0 vdd vdd c3_Y efset_nand3_1_a_109_47_A1B1C0_messenger_cell qcoll=25 tstrike=1e-10
Xc3_load0 c3_Y vdd vdd 0 0 vdd vdd c3__lout0 sky130_fd_sc_hd__nand3_1
Xc3_load1 c3_Y vdd vdd 0 0 vdd vdd c3__lout1 sky130_fd_sc_hd__nand3_1
Xc3_load2 c3_Y vdd vdd 0 0 vdd vdd c3__lout2 sky130_fd_sc_hd__nand3_1
Xc3_load3 c3_Y vdd vdd 0 0 vdd vdd c3__lout3 sky130_fd_sc_hd__nand3_1
Vc4_A c4_A 0 0
Vc4_B c4_B 0 1.8
Vc4_C c4_C 0 1.8
Xc4_dut c4_A c4_B c4_C 0 0 vdd vdd c4_Y efset_nand3_1_Y_A0B1C1_black_cell qcoll=25 tstrike=1e-10
Xc4_load0 c4_Y vdd vdd 0 0 vdd vdd c4__lout0 sky130_fd_sc_hd__nand3_1
Xc4_load1 c4_Y vdd vdd 0 0 vdd vdd c4__lout1 sky130_fd_sc_hd__nand3_1
Xc4_load2 c4_Y vdd vdd 0 0 vdd vdd c4__lout2 sky130_fd_sc_hd__nand3_1
Xc4_load3 c4_Y vdd vdd 0 0 vdd vdd c4__lout3 sky130_fd_sc_hd__nand3_1
Vc5_A c5_A 0 1.8
Vc5_B c5_B 0 1.8
Vc5_C c5_C 0 0
Xc5_dut c5_A c5_B c5_C 0 0 vdd vdd c5_Y efset_nand3_1_a_109_47_A1B1C0_black_cell qcoll=25 tstrike=1e-10
Xc5_load0 c5_Y vdd vdd 0 0 vdd vdd c5__lout0 sky130_fd_sc_hd__nand3_1
Xc5_load1 c5_Y vdd vdd 0 0 vdd vdd c5__lout1 sky130_fd_sc_hd__nand3_1
Xc5_load2 c5_Y vdd vdd 0 0 vdd vdd c5__lout2 sky130_fd_sc_hd__nand3_1
Xc5_load3 c5_Y vdd vdd 0 0 vdd vdd c5__lout3 sky130_fd_sc_hd__nand3_1
.control
tran 1p 2.11e-09 0 1p
meas tran lo_c0_0 min v(xc0_dut.Y__in) from=1e-10 to=2.1e-09
meas tran hi_c0_0 max v(xc0_dut.Y__in) from=1e-10 to=2.1e-09
meas tran lo_c0_1 min v(xc0_dut.Y_n0) from=1e-10 to=2.1e-09
meas tran hi_c0_1 max v(xc0_dut.Y_n0) from=1e-10 to=2.1e-09
meas tran lo_c0_2 min v(xc0_dut.Y_n1) from=1e-10 to=2.1e-09
meas tran hi_c0_2 max v(xc0_dut.Y_n1) from=1e-10 to=2.1e-09
meas tran lo_c0_3 min v(xc0_dut.Y_t0) from=1e-10 to=2.1e-09
meas tran hi_c0_3 max v(xc0_dut.Y_t0) from=1e-10 to=2.1e-09
meas tran lo_c0_4 min v(xc0_dut.Y_t1) from=1e-10 to=2.1e-09
meas tran hi_c0_4 max v(xc0_dut.Y_t1) from=1e-10 to=2.1e-09
meas tran lo_c0_5 min v(xc0_dut.Y_t2) from=1e-10 to=2.1e-09
meas tran hi_c0_5 max v(xc0_dut.Y_t2) from=1e-10 to=2.1e-09
meas tran lo_c0_6 min v(xc0_dut.Y_t3) from=1e-10 to=2.1e-09
meas tran hi_c0_6 max v(xc0_dut.Y_t3) from=1e-10 to=2.1e-09
meas tran dq_c0 find v(xc0_dut.xpulse.m__dq) at=2.1e-09
meas tran qe_c0 find v(c0_Y) at=2.1e-09
meas tran rv_c0 find v(xc0_dut.xpulse.m__rev) at=2.1e-09
meas tran lo_c1_0 min v(xc1_dut.a_109_47_t0) from=1e-10 to=2.1e-09
meas tran hi_c1_0 max v(xc1_dut.a_109_47_t0) from=1e-10 to=2.1e-09
meas tran lo_c1_1 min v(xc1_dut.a_109_47_t1) from=1e-10 to=2.1e-09
meas tran hi_c1_1 max v(xc1_dut.a_109_47_t1) from=1e-10 to=2.1e-09
meas tran dq_c1 find v(xc1_dut.xpulse.m__dq) at=2.1e-09
meas tran qe_c1 find v(c1_Y) at=2.1e-09
meas tran rv_c1 find v(xc1_dut.xpulse.m__rev) at=2.1e-09
meas tran lo_c2_0 min v(xc2_dut.Y__in) from=1e-10 to=2.1e-09
meas tran hi_c2_0 max v(xc2_dut.Y__in) from=1e-10 to=2.1e-09
meas tran lo_c2_1 min v(xc2_dut.Y_n0) from=1e-10 to=2.1e-09
meas tran hi_c2_1 max v(xc2_dut.Y_n0) from=1e-10 to=2.1e-09
meas tran lo_c2_2 min v(xc2_dut.Y_n1) from=1e-10 to=2.1e-09
meas tran hi_c2_2 max v(xc2_dut.Y_n1) from=1e-10 to=2.1e-09
meas tran lo_c2_3 min v(xc2_dut.Y_t0) from=1e-10 to=2.1e-09
meas tran hi_c2_3 max v(xc2_dut.Y_t0) from=1e-10 to=2.1e-09
meas tran lo_c2_4 min v(xc2_dut.Y_t1) from=1e-10 to=2.1e-09
meas tran hi_c2_4 max v(xc2_dut.Y_t1) from=1e-10 to=2.1e-09
meas tran lo_c2_5 min v(xc2_dut.Y_t2) from=1e-10 to=2.1e-09
meas tran hi_c2_5 max v(xc2_dut.Y_t2) from=1e-10 to=2.1e-09
meas tran lo_c2_6 min v(xc2_dut.Y_t3) from=1e-10 to=2.1e-09
meas tran hi_c2_6 max v(xc2_dut.Y_t3) from=1e-10 to=2.1e-09
meas tran dq_c2 find v(xc2_dut.xpulse.m__dq) at=2.1e-09
meas tran qe_c2 find v(c2_Y) at=2.1e-09
meas tran lo_c3_0 min v(xc3_dut.a_109_47_t0) from=1e-10 to=2.1e-09
meas tran hi_c3_0 max v(xc3_dut.a_109_47_t0) from=1e-10 to=2.1e-09
meas tran lo_c3_1 min v(xc3_dut.a_109_47_t1) from=1e-10 to=2.1e-09
meas tran hi_c3_1 max v(xc3_dut.a_109_47_t1) from=1e-10 to=2.1e-09
meas tran dq_c3 find v(xc3_dut.xpulse.m__dq) at=2.1e-09
meas tran qe_c3 find v(c3_Y) at=2.1e-09
meas tran lo_c4_0 min v(xc4_dut.Y__in) from=1e-10 to=2.1e-09
meas tran hi_c4_0 max v(xc4_dut.Y__in) from=1e-10 to=2.1e-09
meas tran lo_c4_1 min v(xc4_dut.Y_n0) from=1e-10 to=2.1e-09
meas tran hi_c4_1 max v(xc4_dut.Y_n0) from=1e-10 to=2.1e-09
meas tran lo_c4_2 min v(xc4_dut.Y_n1) from=1e-10 to=2.1e-09
meas tran hi_c4_2 max v(xc4_dut.Y_n1) from=1e-10 to=2.1e-09
meas tran lo_c4_3 min v(xc4_dut.Y_t0) from=1e-10 to=2.1e-09
meas tran hi_c4_3 max v(xc4_dut.Y_t0) from=1e-10 to=2.1e-09
meas tran lo_c4_4 min v(xc4_dut.Y_t1) from=1e-10 to=2.1e-09
meas tran hi_c4_4 max v(xc4_dut.Y_t1) from=1e-10 to=2.1e-09
meas tran lo_c4_5 min v(xc4_dut.Y_t2) from=1e-10 to=2.1e-09
meas tran hi_c4_5 max v(xc4_dut.Y_t2) from=1e-10 to=2.1e-09
meas tran lo_c4_6 min v(xc4_dut.Y_t3) from=1e-10 to=2.1e-09
meas tran hi_c4_6 max v(xc4_dut.Y_t3) from=1e-10 to=2.1e-09
meas tran dq_c4 find v(xc4_dut.xpulse.m__dq) at=2.1e-09
meas tran qe_c4 find v(c4_Y) at=2.1e-09
meas tran lo_c5_0 min v(xc5_dut.a_109_47_t0) from=1e-10 to=2.1e-09
meas tran hi_c5_0 max v(xc5_dut.a_109_47_t0) from=1e-10 to=2.1e-09
meas tran lo_c5_1 min v(xc5_dut.a_109_47_t1) from=1e-10 to=2.1e-09
meas tran hi_c5_1 max v(xc5_dut.a_109_47_t1) from=1e-10 to=2.1e-09
meas tran dq_c5 find v(xc5_dut.xpulse.m__dq) at=2.1e-09
meas tran qe_c5 find v(c5_Y) at=2.1e-09
.endc
.end
