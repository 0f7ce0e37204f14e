* pulse widths of sky130_fd_sc_hd__nand3_1 with 2 loads
.param MC_MM_SWITCH=0
.include /nokit/models_fet_tt.spice
.temp 25
.include /nokit/cells.spice
vdd vdd 0 1.8
.include /nokit/proof/models/fo2/nand3_1/Y_A0B1C1.spice
.include /nokit/proof/models/fo2/nand3_1/a_109_47_A1B1C0.spice
.include /nokit/proof/models/fo2/nand3_1/Y_A1B1C1.spice
.include /nokit/proof/models/fo2/nand3_1/a_193_47_A1B0C0.spice
Vc0_A c0_A 0 0
Vc0_B c0_B 0 1.8
Vc0_C c0_C 0 1.8
Xc0_dut c0_A c0_B c0_C 0 0 vdd vdd c0_Y efset_nand3_1_Y_A0B1C1_cell qcoll=3.5 tstrike=1e-10
Xc0_load0 c0_Y vdd vdd 0 0 vdd vdd c0__lout0 sky130_fd_sc_hd__nand3_1
Xc0_load1 c0_Y vdd vdd 0 0 vdd vdd c0__lout1 sky130_fd_sc_hd__nand3_1
Vc1_A c1_A 0 1.8
Vc1_B c1_B 0 1.8
Vc1_C c1_C 0 0
Xc1_dut c1_A c1_B c1_C 0 0 vdd vdd c1_Y efset_nand3_1_a_109_47_A1B1C0_cell qcoll=7.25 tstrike=1e-10
Xc1_load0 c1_Y vdd vdd 0 0 vdd vdd c1__lout0 sky130_fd_sc_hd__nand3_1
Xc1_load1 c1_Y vdd vdd 0 0 vdd vdd c1__lout1 sky130_fd_sc_hd__nand3_1
Vc2_A c2_A 0 1.8
Vc2_B c2_B 0 1.8
Vc2_C c2_C 0 1.8
Xc2_dut c2_A c2_B c2_C 0 0 vdd vdd c2_Y efset_nand3_1_Y_A1B1C1_cell qcoll=12 tstrike=1e-10
Xc2_load0 c2_Y vdd vdd 0 0 vdd vdd c2__lout0 sky130_fd_sc_hd__nand3_1
Xc2_load1 c2_Y vdd vdd 0 0 vdd vdd c2__lout1 sky130_fd_sc_hd__nand3_1
Vc3_A c3_A 0 1.8
Vc3_B c3_B 0 0
Vc3_C c3_C 0 0
Xc3_dut c3_A c3_B c3_C 0 0 vdd vdd c3_Y efset_nand3_1_a_193_47_A1B0C0_cell qcoll=30.5 tstrike=1e-10
Xc3_load0 c3_Y vdd vdd 0 0 vdd vdd c3__lout0 sky130_fd_sc_hd__nand3_1
Xc3_load1 c3_Y vdd vdd 0 0 vdd vdd c3__lout1 sky130_fd_sc_hd__nand3_1
Vc4_A c4_A 0 0
Vc4_B c4_B 0 1.8
Vc4_C c4_C 0 1.8
Xc4_dut c4_A c4_B c4_C 0 0 vdd vdd c4_Y efset_nand3_1_Y_A0B1C1_cell qcoll=60 tstrike=1e-10
Xc4_load0 c4_Y vdd vdd 0 0 vdd vdd c4__lout0 sky130_fd_sc_hd__nand3_1
Xc4_load1 c4_Y vdd vdd 0 0 vdd vdd c4__lout1 sky130_fd_sc_hd__nand3_1
.control
tran 1p 2.11e-09 0 1p
meas tran wo_c0 min v(c0_Y) from=1e-10 to=2.1e-09
meas tran we_c0 find v(c0_Y) at=2.1e-09
let wf_c0 = wo_c0 lt 0.9
let wr_c0 = we_c0 gt 0.9
if wf_c0 eq 1
if wr_c0 eq 1
meas tran w1_c0 when v(c0_Y)=0.9 fall=1 td=1e-10
meas tran w2_c0 when v(c0_Y)=0.9 rise=1 td=1e-10
end
end
print wf_c0 wr_c0
meas tran wo_c1 min v(c1_Y) from=1e-10 to=2.1e-09
meas tran we_c1 find v(c1_Y) at=2.1e-09
let wf_c1 = wo_c1 lt 0.9
let wr_c1 = we_c1 gt 0.9
if wf_c1 eq 1
if wr_c1 eq 1
meas tran w1_c1 when v(c1_Y)=0.9 fall=1 td=1e-10
meas tran w2_c1 when v(c1_Y)=0.9 rise=1 td=1e-10
end
end
print wf_c1 wr_c1
meas tran wo_c2 max v(c2_Y) from=1e-10 to=2.1e-09
meas tran we_c2 find v(c2_Y) at=2.1e-09
let wf_c2 = wo_c2 gt 0.9
let wr_c2 = we_c2 lt 0.9
if wf_c2 eq 1
if wr_c2 eq 1
meas tran w1_c2 when v(c2_Y)=0.9 rise=1 td=1e-10
meas tran w2_c2 when v(c2_Y)=0.9 fall=1 td=1e-10
end
end
print wf_c2 wr_c2
meas tran wo_c3 min v(c3_Y) from=1e-10 to=2.1e-09
meas tran we_c3 find v(c3_Y) at=2.1e-09
let wf_c3 = wo_c3 lt 0.9
let wr_c3 = we_c3 gt 0.9
if wf_c3 eq 1
if wr_c3 eq 1
meas tran w1_c3 when v(c3_Y)=0.9 fall=1 td=1e-10
meas tran w2_c3 when v(c3_Y)=0.9 rise=1 td=1e-10
end
end
print wf_c3 wr_c3
meas tran wo_c4 min v(c4_Y) from=1e-10 to=2.1e-09
meas tran we_c4 find v(c4_Y) at=2.1e-09
let wf_c4 = wo_c4 lt 0.9
let wr_c4 = we_c4 gt 0.9
if wf_c4 eq 1
if wr_c4 eq 1
meas tran w1_c4 when v(c4_Y)=0.9 fall=1 td=1e-10
meas tran w2_c4 when v(c4_Y)=0.9 rise=1 td=1e-10
end
end
print wf_c4 wr_c4
.endc
.end
