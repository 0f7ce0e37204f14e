* overlap capacitance of nfet_01v8_w0.65_l0.15
.param MC_MM_SWITCH=0
.include nokit/models_tt.spice
.temp 25
vb b 0 0
vd0 d0 0 PWL(0 0.5 1n 0.6)
vg0 g0 0 0
vs0 s0 0 0.5
x0 d0 g0 s0 b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0 as=0 pd=0 ps=0
vd1 d1 0 0.5
vg1 g1 0 0
vs1 s1 0 PWL(0 0.5 1n 0.6)
x1 d1 g1 s1 b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0 as=0 pd=0 ps=0
.control
tran 1p 1n 0 1p
meas tran ig0 find i(vg0) at=0.5n
meas tran ig1 find i(vg1) at=0.5n
.endc
.end
