* junction tables of nfet_01v8_w0.65_l0.15, drain side
.param MC_MM_SWITCH=0
.include nokit/models_tt.spice
.temp 25
vj j 0 0
vb b 0 0
vt0 j t0 0
x0 t0 b b b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0 pd=0 as=0 ps=0
vt1 j t1 0
x1 t1 b b b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 pd=0.92 as=0 ps=0
vt2 j t2 0
x2 t2 b b b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 pd=1.82 as=0 ps=0
.control
save vt0#branch @m.x0.msky130_fd_pr__nfet_01v8[capbd] vt1#branch @m.x1.msky130_fd_pr__nfet_01v8[capbd] vt2#branch @m.x2.msky130_fd_pr__nfet_01v8[capbd]
dc vj -1.2 3 0.005
write junctions.raw
.endc
.end
