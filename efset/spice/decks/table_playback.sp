* playback of ${device}
${models}
.temp ${temp}
vb b 0 0
${copies}
.control
op
${prints}
.endc
.end
*@block copies
vd${index} d${index} 0 ${drain}
vg${index} g${index} 0 ${gate}
vs${index} s${index} 0 ${source}
x${index} d${index} g${index} s${index} b ${model} w=${width} l=${length} ad=0 as=0 pd=0 ps=0
*@end
*@block prints
let id_${index} = -i(vd${index})
let is_${index} = -i(vs${index})
let qg_${index} = @m.x${index}.m${model}[qg]
let qd_${index} = @m.x${index}.m${model}[qd]
let qs_${index} = @m.x${index}.m${model}[qs]
let qb_${index} = @m.x${index}.m${model}[qb]
print id_${index} is_${index} qg_${index} qd_${index} qs_${index} qb_${index}
*@end
