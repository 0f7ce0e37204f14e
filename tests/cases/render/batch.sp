* batch of ${count} copies
.include ${models}
${copies}
.tran 1p ${stop}
.end
*@block copies
x${prefix} a y ${cell}
${probes}
*@end
*@block probes
.probe v(${node})
*@end
