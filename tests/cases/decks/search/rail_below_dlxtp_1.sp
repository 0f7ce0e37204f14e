* rail playback of sky130_fd_sc_hd__dlxtp_1 at 25 fC with a fan-out of 4
.include /nokit/signoff/header.spice
.include /nokit/cells.spice
vdd vdd 0 {vdd}
.include /nokit/models/dlxtp_1/a_560_47_D1GATE0S0.spice
.include /nokit/models/dlxtp_1/a_713_21_D1GATE0S0.spice
Vc0_D c0_D 0 PWL(0 0 9e-10 0 9.2e-10 1.8)
Vc0_GATE c0_GATE 0 PWL(0 0 3e-10 0 3.2e-10 1.8 7e-10 1.8 7.2e-10 0)
Xc0_dut c0_D c0_GATE 0 0 vdd vdd c0_Q efset_dlxtp_1_a_560_47_D1GATE0S0_cell qcoll=3.05 tstrike=1.92e-09
Xc0_load0 c0_Q vdd 0 0 vdd vdd c0__lout0 sky130_fd_sc_hd__dlxtp_1
Xc0_load1 c0_Q vdd 0 0 vdd vdd c0__lout1 sky130_fd_sc_hd__dlxtp_1
Xc0_load2 c0_Q vdd 0 0 vdd vdd c0__lout2 sky130_fd_sc_hd__dlxtp_1
Xc0_load3 c0_Q vdd 0 0 vdd vdd c0__lout3 sky130_fd_sc_hd__dlxtp_1
Vc1_D c1_D 0 PWL(0 0 9e-10 0 9.2e-10 1.8)
Vc1_GATE c1_GATE 0 PWL(0 0 3e-10 0 3.2e-10 1.8 7e-10 1.8 7.2e-10 0)
Xc1_dut c1_D c1_GATE 0 0 vdd vdd c1_Q efset_dlxtp_1_a_713_21_D1GATE0S0_cell qcoll=4.05 tstrike=1.92e-09
Xc1_load0 c1_Q vdd 0 0 vdd vdd c1__lout0 sky130_fd_sc_hd__dlxtp_1
Xc1_load1 c1_Q vdd 0 0 vdd vdd c1__lout1 sky130_fd_sc_hd__dlxtp_1
Xc1_load2 c1_Q vdd 0 0 vdd vdd c1__lout2 sky130_fd_sc_hd__dlxtp_1
Xc1_load3 c1_Q vdd 0 0 vdd vdd c1__lout3 sky130_fd_sc_hd__dlxtp_1
.control
tran 1p 3.93e-09 0 1p
meas tran lo_c0_0 min v(xc0_dut.a_560_47_n0) from=1.92e-09 to=3.92e-09
meas tran hi_c0_0 max v(xc0_dut.a_560_47_n0) from=1.92e-09 to=3.92e-09
meas tran lo_c0_1 min v(xc0_dut.a_560_47_n1) from=1.92e-09 to=3.92e-09
meas tran hi_c0_1 max v(xc0_dut.a_560_47_n1) from=1.92e-09 to=3.92e-09
meas tran lo_c0_2 min v(xc0_dut.a_560_47_n2) from=1.92e-09 to=3.92e-09
meas tran hi_c0_2 max v(xc0_dut.a_560_47_n2) from=1.92e-09 to=3.92e-09
meas tran lo_c0_3 min v(xc0_dut.a_560_47_n3) from=1.92e-09 to=3.92e-09
meas tran hi_c0_3 max v(xc0_dut.a_560_47_n3) from=1.92e-09 to=3.92e-09
meas tran lo_c0_4 min v(xc0_dut.a_560_47_t0) from=1.92e-09 to=3.92e-09
meas tran hi_c0_4 max v(xc0_dut.a_560_47_t0) from=1.92e-09 to=3.92e-09
meas tran lo_c0_5 min v(xc0_dut.a_560_47_t1) from=1.92e-09 to=3.92e-09
meas tran hi_c0_5 max v(xc0_dut.a_560_47_t1) from=1.92e-09 to=3.92e-09
meas tran lo_c0_6 min v(xc0_dut.a_560_47_t2) from=1.92e-09 to=3.92e-09
meas tran hi_c0_6 max v(xc0_dut.a_560_47_t2) from=1.92e-09 to=3.92e-09
meas tran lo_c0_7 min v(xc0_dut.a_560_47_t3) from=1.92e-09 to=3.92e-09
meas tran hi_c0_7 max v(xc0_dut.a_560_47_t3) from=1.92e-09 to=3.92e-09
meas tran lo_c0_8 min v(xc0_dut.a_560_47_t4) from=1.92e-09 to=3.92e-09
meas tran hi_c0_8 max v(xc0_dut.a_560_47_t4) from=1.92e-09 to=3.92e-09
meas tran lo_c0_9 min v(xc0_dut.a_560_47_t5) from=1.92e-09 to=3.92e-09
meas tran hi_c0_9 max v(xc0_dut.a_560_47_t5) from=1.92e-09 to=3.92e-09
meas tran dq_c0 find v(xc0_dut.xpulse.m__dq) at=3.92e-09
meas tran qe_c0 find v(c0_Q) at=3.92e-09
meas tran rv_c0 find v(xc0_dut.xpulse.m__rev) at=3.92e-09
meas tran lo_c1_0 min v(xc1_dut.a_713_21_n0) from=1.92e-09 to=3.92e-09
meas tran hi_c1_0 max v(xc1_dut.a_713_21_n0) from=1.92e-09 to=3.92e-09
meas tran lo_c1_1 min v(xc1_dut.a_713_21_n1) from=1.92e-09 to=3.92e-09
meas tran hi_c1_1 max v(xc1_dut.a_713_21_n1) from=1.92e-09 to=3.92e-09
meas tran lo_c1_2 min v(xc1_dut.a_713_21_n2) from=1.92e-09 to=3.92e-09
meas tran hi_c1_2 max v(xc1_dut.a_713_21_n2) from=1.92e-09 to=3.92e-09
meas tran lo_c1_3 min v(xc1_dut.a_713_21_n3) from=1.92e-09 to=3.92e-09
meas tran hi_c1_3 max v(xc1_dut.a_713_21_n3) from=1.92e-09 to=3.92e-09
meas tran lo_c1_4 min v(xc1_dut.a_713_21_t0) from=1.92e-09 to=3.92e-09
meas tran hi_c1_4 max v(xc1_dut.a_713_21_t0) from=1.92e-09 to=3.92e-09
meas tran lo_c1_5 min v(xc1_dut.a_713_21_t1) from=1.92e-09 to=3.92e-09
meas tran hi_c1_5 max v(xc1_dut.a_713_21_t1) from=1.92e-09 to=3.92e-09
meas tran lo_c1_6 min v(xc1_dut.a_713_21_t2) from=1.92e-09 to=3.92e-09
meas tran hi_c1_6 max v(xc1_dut.a_713_21_t2) from=1.92e-09 to=3.92e-09
meas tran lo_c1_7 min v(xc1_dut.a_713_21_t3) from=1.92e-09 to=3.92e-09
meas tran hi_c1_7 max v(xc1_dut.a_713_21_t3) from=1.92e-09 to=3.92e-09
meas tran lo_c1_8 min v(xc1_dut.a_713_21_t4) from=1.92e-09 to=3.92e-09
meas tran hi_c1_8 max v(xc1_dut.a_713_21_t4) from=1.92e-09 to=3.92e-09
meas tran lo_c1_9 min v(xc1_dut.a_713_21_t5) from=1.92e-09 to=3.92e-09
meas tran hi_c1_9 max v(xc1_dut.a_713_21_t5) from=1.92e-09 to=3.92e-09
meas tran dq_c1 find v(xc1_dut.xpulse.m__dq) at=3.92e-09
meas tran qe_c1 find v(c1_Q) at=3.92e-09
meas tran rv_c1 find v(xc1_dut.xpulse.m__rev) at=3.92e-09
.endc
.end
