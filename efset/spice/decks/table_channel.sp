* channel table of ${device}
${models}
.temp ${temp}
vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0
x1 d g s b ${model} w=${width} l=${length} ad=0 as=0 pd=0 ps=0
.control
save vd#branch vs#branch @${instance}[qg] @${instance}[qd] @${instance}[qs] @${instance}[qb]
${sources}
.endc
.end
*@block sources
alter vs dc = ${volts}
${sweeps}
*@end
*@block sweeps
dc vg ${gate_first} ${gate_last} ${gate_step} vd ${first} ${last} ${step}
write ${device}_s${index}_${part}.raw
destroy all
*@end
