* junction tables of pfet_01v8_hvt_w1_l0.15, source side
.param MC_MM_SWITCH=0
.include nokit/models_tt.spice
.temp 25
vj j 0 0
vb b 0 0
vt0 j t0 0
x0 b b t0 b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0 ps=0 ad=0 pd=0
vt1 j t1 0
x1 b b t1 b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.135 ps=1.27 ad=0 pd=0
.control
save vt0#branch @m.x0.msky130_fd_pr__pfet_01v8_hvt[capbs] vt1#branch @m.x1.msky130_fd_pr__pfet_01v8_hvt[capbs]
dc vj 1.2 -3 -0.005
write junctions.raw
.endc
.end
