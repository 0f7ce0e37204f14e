* ${title}
${models}
.temp ${temp}
.include ${spice}
vdd vdd 0 ${vdd}
${benches}
.control
tran 1p ${stop} 0 1p
${write}
${measures}
.endc
.end
*@block write
write ${raw} ${vectors}
*@end
*@block vector
v(${node})
*@end
*@block source
V${prefix}_${pin} ${prefix}_${pin} 0 ${wave}
*@end
*@block ramp
PWL(0 ${first} ${start} ${first} ${end} ${last})
*@end
*@block ramp_after
${wave} ${start} ${first} ${end} ${last})
*@end
*@block lumped
C${prefix}_load ${output} 0 ${capacitance}
*@end
*@block measures
meas tran y0_${prefix} find v(${output}) at=${start}
meas tran y1_${prefix} find v(${output}) at=${check}
let ok_${prefix} = (y0_${prefix} ${start_test} ${start_level}) * (y1_${prefix} ${check_test} ${check_level})
if ok_${prefix} eq 1
meas tran delay_${prefix} trig v(${input}) val=${input_level}${late} ${input_edge}=1 targ v(${output}) val=${output_level}${late} ${output_edge}=1
meas tran slew_${prefix} trig v(${output}) val=${output_first}${late} ${output_edge}=1 targ v(${output}) val=${output_second}${late} ${output_edge}=1
meas tran input_slew_${prefix} trig v(${input}) val=${input_first}${late} ${input_edge}=1 targ v(${input}) val=${input_second}${late} ${input_edge}=1
end
print ok_${prefix}
*@end
*@block late
 td=${after}
*@end
*@block circuit
vdd vdd 0 ${vdd}
${elements}
*@end
