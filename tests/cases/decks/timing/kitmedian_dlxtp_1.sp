* kit median of dlxtp_1 on the nocontacts netlist, input transition 20 ps, load 0.5 fF, 2 arcs
.param MC_MM_SWITCH=0
.include nokit/models_tt.spice
.temp 25
.include nokit/cells.spice
vdd vdd 0 1.8
Vc0_D c0_D 0 PWL(0 0 9e-10 0 9.2e-10 1.8)
Vc0_GATE c0_GATE 0 PWL(0 0 3e-10 0 3.2e-10 1.8 7e-10 1.8 7.2e-10 0 3.42e-09 0 3.453333333e-09 1.8)
Xc0_0 c0_a_560_47 c0_a_193_47 c0_a_644_413 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xc0_1 c0_a_713_21 c0_a_560_47 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xc0_2 c0_a_560_47 c0_a_27_47 c0_a_659_47 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xc0_3 c0_a_465_369 c0_a_27_47 c0_a_560_47 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xc0_4 vdd c0_a_299_47 c0_a_465_369 vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xc0_5 c0_a_644_413 c0_a_713_21 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xc0_6 c0_a_713_21 c0_a_560_47 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xc0_7 c0_a_299_47 c0_D vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xc0_8 0 c0_a_713_21 c0_Q 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xc0_9 0 c0_a_299_47 c0_a_465_47 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc0_10 c0_a_659_47 c0_a_713_21 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xc0_11 0 c0_a_27_47 c0_a_193_47 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc0_12 c0_a_27_47 c0_GATE 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc0_13 c0_a_27_47 c0_GATE vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xc0_14 vdd c0_a_27_47 c0_a_193_47 vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xc0_15 c0_a_299_47 c0_D 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc0_16 c0_a_465_47 c0_a_193_47 c0_a_560_47 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xc0_17 vdd c0_a_713_21 c0_Q vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Cc0_load c0_Q 0 5e-16
Vc1_D c1_D 0 PWL(0 1.8 2.82e-09 1.8 2.853333333e-09 0)
Vc1_GATE c1_GATE 0 PWL(0 0 3e-10 0 3.2e-10 1.8)
Xc1_0 c1_a_560_47 c1_a_193_47 c1_a_644_413 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xc1_1 c1_a_713_21 c1_a_560_47 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xc1_2 c1_a_560_47 c1_a_27_47 c1_a_659_47 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xc1_3 c1_a_465_369 c1_a_27_47 c1_a_560_47 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xc1_4 vdd c1_a_299_47 c1_a_465_369 vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xc1_5 c1_a_644_413 c1_a_713_21 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xc1_6 c1_a_713_21 c1_a_560_47 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xc1_7 c1_a_299_47 c1_D vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xc1_8 0 c1_a_713_21 c1_Q 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xc1_9 0 c1_a_299_47 c1_a_465_47 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1_10 c1_a_659_47 c1_a_713_21 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xc1_11 0 c1_a_27_47 c1_a_193_47 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1_12 c1_a_27_47 c1_GATE 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1_13 c1_a_27_47 c1_GATE vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xc1_14 vdd c1_a_27_47 c1_a_193_47 vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xc1_15 c1_a_299_47 c1_D 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1_16 c1_a_465_47 c1_a_193_47 c1_a_560_47 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xc1_17 vdd c1_a_713_21 c1_Q vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Cc1_load c1_Q 0 5e-16
.control
tran 1p 4.96333e-09 0 1p
meas tran y0_c0 find v(c0_Q) at=3.42e-09
meas tran y1_c0 find v(c0_Q) at=4.95333e-09
let ok_c0 = (y0_c0 lt 0.36) * (y1_c0 gt 1.44)
if ok_c0 eq 1
meas tran delay_c0 trig v(c0_GATE) val=0.9 td=3.42e-09 rise=1 targ v(c0_Q) val=0.9 td=3.42e-09 rise=1
meas tran slew_c0 trig v(c0_Q) val=0.36 td=3.42e-09 rise=1 targ v(c0_Q) val=1.44 td=3.42e-09 rise=1
meas tran input_slew_c0 trig v(c0_GATE) val=0.36 td=3.42e-09 rise=1 targ v(c0_GATE) val=1.44 td=3.42e-09 rise=1
end
print ok_c0
meas tran y0_c1 find v(c1_Q) at=2.82e-09
meas tran y1_c1 find v(c1_Q) at=4.95333e-09
let ok_c1 = (y0_c1 gt 1.44) * (y1_c1 lt 0.36)
if ok_c1 eq 1
meas tran delay_c1 trig v(c1_D) val=0.9 td=2.82e-09 fall=1 targ v(c1_Q) val=0.9 td=2.82e-09 fall=1
meas tran slew_c1 trig v(c1_Q) val=1.44 td=2.82e-09 fall=1 targ v(c1_Q) val=0.36 td=2.82e-09 fall=1
meas tran input_slew_c1 trig v(c1_D) val=1.44 td=2.82e-09 fall=1 targ v(c1_D) val=0.36 td=2.82e-09 fall=1
end
print ok_c1
.endc
.end
