* pulse widths of ${cell} with ${fanout} loads
${models}
.temp ${temp}
.include ${spice}
vdd vdd 0 ${vdd}
${pulse_models}
${copies}
.control
tran 1p ${stop} 0 1p
${widths}
.endc
.end
*@block pulse_models
.include ${path}
*@end
*@block copies
${lines}
*@end
*@block widths
${falling}
${rising}
print wf_${prefix} wr_${prefix}
*@end
*@block falling
meas tran wo_${prefix} min v(${output}) from=${start} to=${end}
meas tran we_${prefix} find v(${output}) at=${end}
let wf_${prefix} = wo_${prefix} lt ${half}
let wr_${prefix} = we_${prefix} gt ${half}
if wf_${prefix} eq 1
if wr_${prefix} eq 1
meas tran w1_${prefix} when v(${output})=${half} fall=1 td=${start}
meas tran w2_${prefix} when v(${output})=${half} rise=1 td=${start}
end
end
*@end
*@block rising
meas tran wo_${prefix} max v(${output}) from=${start} to=${end}
meas tran we_${prefix} find v(${output}) at=${end}
let wf_${prefix} = wo_${prefix} gt ${half}
let wr_${prefix} = we_${prefix} lt ${half}
if wf_${prefix} eq 1
if wr_${prefix} eq 1
meas tran w1_${prefix} when v(${output})=${half} rise=1 td=${start}
meas tran w2_${prefix} when v(${output})=${half} fall=1 td=${start}
end
end
*@end
