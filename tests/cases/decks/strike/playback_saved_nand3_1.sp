* waveforms of nand3_1
.param MC_MM_SWITCH=0
.include /nokit/models_fet_tt.spice
.temp 25
.include /nokit/cells.spice
vdd vdd 0 1.8
.include /nokit/models/nand3_1/a_109_47_A1B1C0.spice
.include /nokit/models/nand3_1/Y_A1B1C1.spice
Vc0_A c0_A 0 1.8
Vc0_B c0_B 0 1.8
Vc0_C c0_C 0 0
Xc0_dut c0_A c0_B c0_C 0 0 vdd vdd c0_Y efset_nand3_1_a_109_47_A1B1C0_cell qcoll=12.5 tstrike=1e-10
Xc0_load0 c0_Y vdd vdd 0 0 vdd vdd c0__lout0 sky130_fd_sc_hd__nand3_1
Vc1_A c1_A 0 1.8
Vc1_B c1_B 0 1.8
Vc1_C c1_C 0 1.8
Xc1_dut c1_A c1_B c1_C 0 0 vdd vdd c1_Y efset_nand3_1_Y_A1B1C1_cell qcoll=7.25 tstrike=1e-10
Xc1_load0 c1_Y vdd vdd 0 0 vdd vdd c1__lout0 sky130_fd_sc_hd__nand3_1
.control
tran 1p 2.11e-09 0 1p
write playback.raw v(xc0_dut.a_109_47_t0) v(c0_y) v.xc0_dut.xpulse.vm_inj#branch v.xc0_dut.vmeter_m0#branch v.xc0_dut.vsense_s0#branch v(xc1_dut.y_t2) v(c1_y) v.xc1_dut.xpulse.vm_inj#branch v.xc1_dut.vmeter_m0#branch v.xc1_dut.vmeter_m1#branch v.xc1_dut.vsense_s0#branch v.xc1_dut.vmeter_m2#branch
meas tran lo_c0_0 min v(xc0_dut.a_109_47_t0) from=1e-10 to=2.1e-09
meas tran hi_c0_0 max v(xc0_dut.a_109_47_t0) from=1e-10 to=2.1e-09
meas tran lo_c0_1 min v(xc0_dut.a_109_47_t1) from=1e-10 to=2.1e-09
meas tran hi_c0_1 max v(xc0_dut.a_109_47_t1) from=1e-10 to=2.1e-09
meas tran dq_c0 find v(xc0_dut.xpulse.m__dq) at=2.1e-09
meas tran qe_c0 find v(c0_Y) at=2.1e-09
meas tran rv_c0 find v(xc0_dut.xpulse.m__rev) at=2.1e-09
meas tran lo_c1_0 min v(xc1_dut.Y__in) from=1e-10 to=2.1e-09
meas tran hi_c1_0 max v(xc1_dut.Y__in) from=1e-10 to=2.1e-09
meas tran lo_c1_1 min v(xc1_dut.Y_n0) from=1e-10 to=2.1e-09
meas tran hi_c1_1 max v(xc1_dut.Y_n0) from=1e-10 to=2.1e-09
meas tran lo_c1_2 min v(xc1_dut.Y_n1) from=1e-10 to=2.1e-09
meas tran hi_c1_2 max v(xc1_dut.Y_n1) from=1e-10 to=2.1e-09
meas tran lo_c1_3 min v(xc1_dut.Y_t0) from=1e-10 to=2.1e-09
meas tran hi_c1_3 max v(xc1_dut.Y_t0) from=1e-10 to=2.1e-09
meas tran lo_c1_4 min v(xc1_dut.Y_t1) from=1e-10 to=2.1e-09
meas tran hi_c1_4 max v(xc1_dut.Y_t1) from=1e-10 to=2.1e-09
meas tran lo_c1_5 min v(xc1_dut.Y_t2) from=1e-10 to=2.1e-09
meas tran hi_c1_5 max v(xc1_dut.Y_t2) from=1e-10 to=2.1e-09
meas tran lo_c1_6 min v(xc1_dut.Y_t3) from=1e-10 to=2.1e-09
meas tran hi_c1_6 max v(xc1_dut.Y_t3) from=1e-10 to=2.1e-09
meas tran dq_c1 find v(xc1_dut.xpulse.m__dq) at=2.1e-09
meas tran qe_c1 find v(c1_Y) at=2.1e-09
meas tran rv_c1 find v(xc1_dut.xpulse.m__rev) at=2.1e-09
.endc
.end
