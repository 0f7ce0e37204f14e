* Q_sat of ${cell} by ngspice bisection
${models}
.temp ${temp}
.include ${spice}
vdd vdd 0 ${vdd}
${copies}
.control
${search}
.endc
.end
*@block copies
${charged}
${prompt}
*@end
*@block reached_ground
meas tran x_${prefix} min v(${piece}) from=${start} to=${end}
let t_${prefix} = x_${prefix} le ${level}
*@end
*@block reached_supply
meas tran x_${prefix} max v(${piece}) from=${start} to=${end}
let t_${prefix} = x_${prefix} ge ${level}
*@end
