* node voltages of sky130_fd_sc_hd__dlxtp_1 in every state
.param MC_MM_SWITCH=0
.include nokit/models_tt.spice
.temp 25
.include nokit/cells.spice
vdd vdd 0 1.8
Vc0_D c0_D 0 PWL(0 0 9e-10 0 9.2e-10 1.8)
Vc0_GATE c0_GATE 0 PWL(0 0 3e-10 0 3.2e-10 1.8 7e-10 1.8 7.2e-10 0)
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
Xc0_load0 c0_Q vdd 0 0 vdd vdd c0__lout0 sky130_fd_sc_hd__dlxtp_1
Xc0_load1 c0_Q vdd 0 0 vdd vdd c0__lout1 sky130_fd_sc_hd__dlxtp_1
Xc0_load2 c0_Q vdd 0 0 vdd vdd c0__lout2 sky130_fd_sc_hd__dlxtp_1
Xc0_load3 c0_Q vdd 0 0 vdd vdd c0__lout3 sky130_fd_sc_hd__dlxtp_1
Vc1_D c1_D 0 PWL(0 0)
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
Xc1_load0 c1_Q vdd 0 0 vdd vdd c1__lout0 sky130_fd_sc_hd__dlxtp_1
Xc1_load1 c1_Q vdd 0 0 vdd vdd c1__lout1 sky130_fd_sc_hd__dlxtp_1
Xc1_load2 c1_Q vdd 0 0 vdd vdd c1__lout2 sky130_fd_sc_hd__dlxtp_1
Xc1_load3 c1_Q vdd 0 0 vdd vdd c1__lout3 sky130_fd_sc_hd__dlxtp_1
Vc2_D c2_D 0 PWL(0 1.8 9e-10 1.8 9.2e-10 0)
Vc2_GATE c2_GATE 0 PWL(0 0 3e-10 0 3.2e-10 1.8 7e-10 1.8 7.2e-10 0)
Xc2_0 c2_a_560_47 c2_a_193_47 c2_a_644_413 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xc2_1 c2_a_713_21 c2_a_560_47 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xc2_2 c2_a_560_47 c2_a_27_47 c2_a_659_47 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xc2_3 c2_a_465_369 c2_a_27_47 c2_a_560_47 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xc2_4 vdd c2_a_299_47 c2_a_465_369 vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xc2_5 c2_a_644_413 c2_a_713_21 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xc2_6 c2_a_713_21 c2_a_560_47 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xc2_7 c2_a_299_47 c2_D vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xc2_8 0 c2_a_713_21 c2_Q 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xc2_9 0 c2_a_299_47 c2_a_465_47 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2_10 c2_a_659_47 c2_a_713_21 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xc2_11 0 c2_a_27_47 c2_a_193_47 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2_12 c2_a_27_47 c2_GATE 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2_13 c2_a_27_47 c2_GATE vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xc2_14 vdd c2_a_27_47 c2_a_193_47 vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xc2_15 c2_a_299_47 c2_D 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2_16 c2_a_465_47 c2_a_193_47 c2_a_560_47 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xc2_17 vdd c2_a_713_21 c2_Q vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xc2_load0 c2_Q vdd 0 0 vdd vdd c2__lout0 sky130_fd_sc_hd__dlxtp_1
Xc2_load1 c2_Q vdd 0 0 vdd vdd c2__lout1 sky130_fd_sc_hd__dlxtp_1
Xc2_load2 c2_Q vdd 0 0 vdd vdd c2__lout2 sky130_fd_sc_hd__dlxtp_1
Xc2_load3 c2_Q vdd 0 0 vdd vdd c2__lout3 sky130_fd_sc_hd__dlxtp_1
Vc3_D c3_D 0 PWL(0 1.8)
Vc3_GATE c3_GATE 0 PWL(0 0 3e-10 0 3.2e-10 1.8)
Xc3_0 c3_a_560_47 c3_a_193_47 c3_a_644_413 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xc3_1 c3_a_713_21 c3_a_560_47 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xc3_2 c3_a_560_47 c3_a_27_47 c3_a_659_47 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xc3_3 c3_a_465_369 c3_a_27_47 c3_a_560_47 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xc3_4 vdd c3_a_299_47 c3_a_465_369 vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xc3_5 c3_a_644_413 c3_a_713_21 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xc3_6 c3_a_713_21 c3_a_560_47 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xc3_7 c3_a_299_47 c3_D vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xc3_8 0 c3_a_713_21 c3_Q 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xc3_9 0 c3_a_299_47 c3_a_465_47 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc3_10 c3_a_659_47 c3_a_713_21 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xc3_11 0 c3_a_27_47 c3_a_193_47 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc3_12 c3_a_27_47 c3_GATE 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc3_13 c3_a_27_47 c3_GATE vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xc3_14 vdd c3_a_27_47 c3_a_193_47 vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xc3_15 c3_a_299_47 c3_D 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc3_16 c3_a_465_47 c3_a_193_47 c3_a_560_47 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xc3_17 vdd c3_a_713_21 c3_Q vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xc3_load0 c3_Q vdd 0 0 vdd vdd c3__lout0 sky130_fd_sc_hd__dlxtp_1
Xc3_load1 c3_Q vdd 0 0 vdd vdd c3__lout1 sky130_fd_sc_hd__dlxtp_1
Xc3_load2 c3_Q vdd 0 0 vdd vdd c3__lout2 sky130_fd_sc_hd__dlxtp_1
Xc3_load3 c3_Q vdd 0 0 vdd vdd c3__lout3 sky130_fd_sc_hd__dlxtp_1
.control
tran 1p 1.97n
meas tran c0__a_560_47 find v(c0_a_560_47) at=1.92n
meas tran c0__a_644_413 find v(c0_a_644_413) at=1.92n
meas tran c0__a_713_21 find v(c0_a_713_21) at=1.92n
meas tran c0__a_659_47 find v(c0_a_659_47) at=1.92n
meas tran c0__a_465_369 find v(c0_a_465_369) at=1.92n
meas tran c0__a_299_47 find v(c0_a_299_47) at=1.92n
meas tran c0__q find v(c0_Q) at=1.92n
meas tran c0__a_465_47 find v(c0_a_465_47) at=1.92n
meas tran c0__a_193_47 find v(c0_a_193_47) at=1.92n
meas tran c0__a_27_47 find v(c0_a_27_47) at=1.92n
meas tran c0__d find v(c0_D) at=1.92n
meas tran c0__gate find v(c0_GATE) at=1.92n
meas tran c1__a_560_47 find v(c1_a_560_47) at=1.32n
meas tran c1__a_644_413 find v(c1_a_644_413) at=1.32n
meas tran c1__a_713_21 find v(c1_a_713_21) at=1.32n
meas tran c1__a_659_47 find v(c1_a_659_47) at=1.32n
meas tran c1__a_465_369 find v(c1_a_465_369) at=1.32n
meas tran c1__a_299_47 find v(c1_a_299_47) at=1.32n
meas tran c1__q find v(c1_Q) at=1.32n
meas tran c1__a_465_47 find v(c1_a_465_47) at=1.32n
meas tran c1__a_193_47 find v(c1_a_193_47) at=1.32n
meas tran c1__a_27_47 find v(c1_a_27_47) at=1.32n
meas tran c1__d find v(c1_D) at=1.32n
meas tran c1__gate find v(c1_GATE) at=1.32n
meas tran c2__a_560_47 find v(c2_a_560_47) at=1.92n
meas tran c2__a_644_413 find v(c2_a_644_413) at=1.92n
meas tran c2__a_713_21 find v(c2_a_713_21) at=1.92n
meas tran c2__a_659_47 find v(c2_a_659_47) at=1.92n
meas tran c2__a_465_369 find v(c2_a_465_369) at=1.92n
meas tran c2__a_299_47 find v(c2_a_299_47) at=1.92n
meas tran c2__q find v(c2_Q) at=1.92n
meas tran c2__a_465_47 find v(c2_a_465_47) at=1.92n
meas tran c2__a_193_47 find v(c2_a_193_47) at=1.92n
meas tran c2__a_27_47 find v(c2_a_27_47) at=1.92n
meas tran c2__d find v(c2_D) at=1.92n
meas tran c2__gate find v(c2_GATE) at=1.92n
meas tran c3__a_560_47 find v(c3_a_560_47) at=1.32n
meas tran c3__a_644_413 find v(c3_a_644_413) at=1.32n
meas tran c3__a_713_21 find v(c3_a_713_21) at=1.32n
meas tran c3__a_659_47 find v(c3_a_659_47) at=1.32n
meas tran c3__a_465_369 find v(c3_a_465_369) at=1.32n
meas tran c3__a_299_47 find v(c3_a_299_47) at=1.32n
meas tran c3__q find v(c3_Q) at=1.32n
meas tran c3__a_465_47 find v(c3_a_465_47) at=1.32n
meas tran c3__a_193_47 find v(c3_a_193_47) at=1.32n
meas tran c3__a_27_47 find v(c3_a_27_47) at=1.32n
meas tran c3__d find v(c3_D) at=1.32n
meas tran c3__gate find v(c3_GATE) at=1.32n
.endc
.end
