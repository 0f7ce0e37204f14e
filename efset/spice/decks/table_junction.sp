* junction tables of ${device}, ${side} side
${models}
.temp ${temp}
vj j 0 0
vb b 0 0
${drain}
${source}
.control
save ${saves}
dc vj ${first} ${last} ${step}
write junctions.raw
.endc
.end
*@block drain
vt${index} j t${index} 0
x${index} t${index} b b b ${model} w=${width} l=${length} ad=${area} pd=${perimeter} as=0 ps=0
*@end
*@block source
vt${index} j t${index} 0
x${index} b b t${index} b ${model} w=${width} l=${length} as=${area} ps=${perimeter} ad=0 pd=0
*@end
*@block save
vt${index}#branch @m.x${index}.m${model}[${capacitance}]
*@end
