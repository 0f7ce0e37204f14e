* pulse models of ${cell} ${net}, state ${state}, ${diffusion} diffusion, ${corner} ${vdd} V ${temp} C
* made with the FET parts of the ${corner} section of the kit's models, at ${vdd} V and ${temp} C; beside the drop-in cells include .lib ${models} ${corner}
* written by ${writer}; Q_sat ${qsat} from the own solver on the extracted netlist with ${load}${bisected}
* prompt ${width} ps wide, ${rise} ps rise (the project's choice); hold closes over ${fall} ps, and for good once the sensed sum has pointed away, or stayed below ${floor} uA while charge is owed, for ${reverse} ps in all
* sensed sum: every terminal on the struck net but those of the collecting junction (${junction}) and the load pins
* model ports: struck piece, body rail, sensed restoring current (1 V per mA); qcoll in fC, tstrike in s
* ${dropin} and its kin replace one ${cell} (same ports, same order)
.subckt ${proposed} piece body isense qcoll=25 tstrike=1e-10
${proposed_lines}
.ends

.subckt ${messenger} piece body isense qcoll=25 tstrike=1e-10
${messenger_lines}
.ends
${black}

${cells}
*@block black

* Black: the same prompt and a constant hold carrying ${charge} fC until ${end} ps after the strike, as the proposed hold did in the solver at the playback charge
.subckt ${model} piece body isense qcoll=25 tstrike=1e-10
${lines}
.ends
*@end
*@block reached
${charge} fC
*@end
*@block unreached
not reached up to the largest charge
*@end
*@block fo4
FO4 load
*@end
*@block loads
${fanout} kit loads
*@end
*@block bisected
 (ngspice bisection: ${qsat})
*@end
