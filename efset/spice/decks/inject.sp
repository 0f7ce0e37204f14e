*@block shape
V${tag}_shape ${tag}__shape 0 EXP(0 1 {${t0}} ${rise} {${t0}+${width}} ${edge})
V${tag}_open ${tag}__open 0 PWL(0 0 {${t0}+${width}} 0 {${t0}+${opened}} 1)
*@end
*@block port
V${tag}_inj ${plus} ${minus} 0
*@end
*@block counter
B${tag}_count 0 ${tag}__dq I = i(V${tag}_inj)
C${tag}_dq ${tag}__dq 0 1f
R${tag}_dq ${tag}__dq 0 1e12
*@end
*@block sense
B${tag}_is ${tag}__is 0 V = ${sign}*1e3*(${total})
*@end
*@block current
i(${source})
*@end
*@block gate
max(0, min(1, (v(${a})-v(${b}))/${margin}))
*@end
*@block least
min(${charge}, ${qsat})
*@end
*@block sensed
v(${isense})*1e-3
*@end
*@block remaining
max(0, ${charge} - 1e-15*v(${tag}__dq))
*@end
*@block prompt_only
${shape}
${port}
B${tag}_prompt ${a} ${b} I = ${charge}/${area}*v(${tag}__shape)
*@end
*@block proposed
${shape}
${port}
B${tag}_prompt ${a} ${b} I = ${prompt}/${area}*v(${tag}__shape)*${gate}
B${tag}_hold ${a} ${b} I = v(${tag}__open)*u(${limit} - v(${tag}__rev))*min(max(0, ${amplitude}), ${remaining}/${fall})
B${tag}_window ${tag}__window 0 V = v(${tag}__open)*min(1, ${remaining}/(${fall}*abs(${amplitude}) + 1e-30))
B${tag}_reverse 0 ${tag}__rev I = ${rate}*v(${tag}__open)*u(${remaining} - 1e-3*${charge})*u(${floor} - (${amplitude}))
C${tag}_rev ${tag}__rev 0 1f
R${tag}_rev ${tag}__rev 0 1e12
${counter}
*@end
*@block messenger
${port}
B${tag}_messenger ${a} ${b} I = ${charge}/${area}*v(${tag}__mshape)
V${tag}_mshape ${tag}__mshape 0 EXP(0 1 {${t0}} ${rise} {${t0}} ${fall})
${counter}
*@end
*@block black
${shape}
${port}
B${tag}_prompt ${a} ${b} I = ${prompt}/${area}*v(${tag}__shape)*${gate}
B${tag}_hold ${a} ${b} I = ${hold_charge}/${hold_area}*v(${tag}__bshape)
V${tag}_bshape ${tag}__bshape 0 EXP(0 1 {${t0}+${width}} ${edge} {${t0}+${hold_length}} ${fall})
${counter}
*@end
