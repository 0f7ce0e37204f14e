* ${title}
${models}
.temp ${temp}
.include ${spice}
vdd vdd 0 ${vdd}
*@block device
X${prefix}_${element} ${drain} ${gate} ${source} ${body} ${model} ${params}
*@end
*@block resistor
R${prefix}_${element} ${a} ${b} ${value}
*@end
*@block capacitor
C${prefix}_${element} ${a} ${b} ${value}
*@end
*@block input
V${prefix}_${pin} ${prefix}_${pin} 0 ${value}
*@end
*@block pwl
PWL(${points})
*@end
*@block sense
${source} ${outer} ${inner} 0
*@end
*@block load
X${prefix}_load${index} ${pins} ${cell}
*@end
