* overlap capacitance of ${device}
${models}
.temp ${temp}
vb b 0 0
vd0 d0 0 PWL(0 ${held} 1n ${ramped})
vg0 g0 0 0
vs0 s0 0 ${held}
x0 d0 g0 s0 b ${model} w=${width} l=${length} ad=0 as=0 pd=0 ps=0
vd1 d1 0 ${held}
vg1 g1 0 0
vs1 s1 0 PWL(0 ${held} 1n ${ramped})
x1 d1 g1 s1 b ${model} w=${width} l=${length} ad=0 as=0 pd=0 ps=0
.control
tran 1p 1n 0 1p
meas tran ig0 find i(vg0) at=0.5n
meas tran ig1 find i(vg1) at=0.5n
.endc
.end
