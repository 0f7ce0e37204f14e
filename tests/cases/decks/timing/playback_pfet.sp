* playback of pfet_01v8_hvt_w1_l0.15
.param MC_MM_SWITCH=0
.include nokit/models_tt.spice
.temp 25
vb b 0 0
vd0 d0 0 -1.325
vg0 g0 0 -1.425
vs0 s0 0 -2.725
x0 d0 g0 s0 b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0 as=0 pd=0 ps=0
vd1 d1 0 -1.825
vg1 g1 0 -1.225
vs1 s1 0 -2.475
x1 d1 g1 s1 b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0 as=0 pd=0 ps=0
vd2 d2 0 1.09
vg2 g2 0 0.275
vs2 s2 0 -2.125
x2 d2 g2 s2 b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0 as=0 pd=0 ps=0
.control
op
let id_0 = -i(vd0)
let is_0 = -i(vs0)
let qg_0 = @m.x0.msky130_fd_pr__pfet_01v8_hvt[qg]
let qd_0 = @m.x0.msky130_fd_pr__pfet_01v8_hvt[qd]
let qs_0 = @m.x0.msky130_fd_pr__pfet_01v8_hvt[qs]
let qb_0 = @m.x0.msky130_fd_pr__pfet_01v8_hvt[qb]
print id_0 is_0 qg_0 qd_0 qs_0 qb_0
let id_1 = -i(vd1)
let is_1 = -i(vs1)
let qg_1 = @m.x1.msky130_fd_pr__pfet_01v8_hvt[qg]
let qd_1 = @m.x1.msky130_fd_pr__pfet_01v8_hvt[qd]
let qs_1 = @m.x1.msky130_fd_pr__pfet_01v8_hvt[qs]
let qb_1 = @m.x1.msky130_fd_pr__pfet_01v8_hvt[qb]
print id_1 is_1 qg_1 qd_1 qs_1 qb_1
let id_2 = -i(vd2)
let is_2 = -i(vs2)
let qg_2 = @m.x2.msky130_fd_pr__pfet_01v8_hvt[qg]
let qd_2 = @m.x2.msky130_fd_pr__pfet_01v8_hvt[qd]
let qs_2 = @m.x2.msky130_fd_pr__pfet_01v8_hvt[qs]
let qb_2 = @m.x2.msky130_fd_pr__pfet_01v8_hvt[qb]
print id_2 is_2 qg_2 qd_2 qs_2 qb_2
.endc
.end
