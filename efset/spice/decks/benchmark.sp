* benchmark strikes of ${cell} at ${charge} fC
${models}
.temp ${temp}
.include ${spice}
vdd vdd 0 ${vdd}
${copies}
.control
tran 1p ${stop} 0 1p
${measures}
.endc
.end
*@block copies
${lines}
${proposed}
*@end
*@block measures
meas tran dq_${prefix} find v(${prefix}__dq) at=${end}
meas tran lo_${prefix} min v(${piece}) from=${start} to=${end}
meas tran hi_${prefix} max v(${piece}) from=${start} to=${end}
*@end
