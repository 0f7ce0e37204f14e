*@block testbench
vdd vdd 0 ${vdd}
${inputs}
${cell}
${loads}
*@end
*@block inputs
V${pin} c0_${pin} 0 0
*@end
