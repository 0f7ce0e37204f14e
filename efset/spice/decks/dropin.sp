.subckt ${subckt} ${ports} qcoll=25 tstrike=1e-10
* the hold senses every Vsense_ source; the Vmeter_ sources on the collecting junction (${junction}) stay out of it
${senses}
Vsense_out ${inside} ${output} 0
${devices}
${elements}
Bsense isense__ 0 V = ${sign}*1e3*(${total})
${pulse} ${struck} ${body} isense__ ${model} qcoll={qcoll} tstrike={tstrike}
.ends
*@block senses
${source} ${outer} ${inner} 0
*@end
*@block devices
${element} ${drain} ${gate} ${source} ${body} ${model} ${params}
*@end
*@block elements
${element} ${a} ${b} ${value}
*@end
*@block current
i(${source})
*@end
*@block instance
X${prefix}_dut ${ports} ${cell} qcoll=${charge} tstrike=${t0}
*@end
