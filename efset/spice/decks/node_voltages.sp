* node voltages of ${cell} in every state
${models}
.temp ${temp}
.include ${spice}
vdd vdd 0 ${vdd}
${copies}
.control
${tran}
${op}
.endc
.end
*@block tran
tran 1p ${stop}n
${measures}
*@end
*@block measures
meas tran ${name} find v(${node}) at=${strike}n
*@end
*@block op
op
${prints}
*@end
*@block prints
let ${name} = v(${node})
print ${name}
*@end
