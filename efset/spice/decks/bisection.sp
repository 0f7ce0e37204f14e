* critical charge of ${cell} by ngspice bisection
${models}
.temp ${temp}
.include ${spice}
vdd vdd 0 ${vdd}
${copies}
.control
${search}
${replay}
${figures}
.endc
.end
*@block copies
${charged}
${proposed}
B${prefix}_rs ${prefix}__rs 0 V = ${sign}*(${restoring})
*@end
*@block charged
${lines}
V${prefix}_q ${prefix}__q 0 0
*@end
*@block charge
v(${prefix}__q)
*@end
*@block current
i(${source})
*@end
*@block tran
tran 1p ${stop} 0 1p
*@end
*@block search
${bounds}
${lower}
repeat ${doublings}
let more = 0
${alter_high}
${tran}
${doubling}
destroy all
if more eq 0
break
end
end
repeat ${halvings}
let wide = 0
${middle}
if wide eq 0
break
end
${alter_middle}
${tran}
${halving}
destroy all
end
${alter_high}
${tran}
${confirm}
*@end
*@block bounds
let lo_${prefix} = ${low}
let hi_${prefix} = ${high}
*@end
*@block lower
${alter_low}
${tran}
${early}
destroy all
*@end
*@block early
${test}
if t_${prefix} eq 1
let hi_${prefix} = lo_${prefix}
let lo_${prefix} = 0
end
*@end
*@block doubling
${test}
if t_${prefix} eq 0
let lo_${prefix} = hi_${prefix}
if hi_${prefix} lt ${qmax}
let hi_${prefix} = 2 * hi_${prefix}
if hi_${prefix} gt ${qmax}
let hi_${prefix} = ${qmax}
end
let more = more + 1
end
end
*@end
*@block middle
let mid_${prefix} = (lo_${prefix} + hi_${prefix}) / 2
if hi_${prefix} - lo_${prefix} gt ${resolution}
let wide = wide + 1
end
*@end
*@block halving
${test}
if hi_${prefix} - lo_${prefix} gt ${resolution}
if t_${prefix} eq 1
let hi_${prefix} = mid_${prefix}
else
let lo_${prefix} = mid_${prefix}
end
end
*@end
*@block confirm
${test}
print lo_${prefix} hi_${prefix} t_${prefix}
*@end
*@block alter_low
alter V${prefix}_q dc = $$&lo_${prefix}
*@end
*@block alter_high
alter V${prefix}_q dc = $$&hi_${prefix}
*@end
*@block alter_middle
alter V${prefix}_q dc = $$&mid_${prefix}
*@end
*@block alter_at
alter V${prefix}_q dc = $$&at_${prefix}
*@end
*@block flip_down
meas tran o_${prefix} min v(${output}) from=${start} to=${stop}
let t_${prefix} = o_${prefix} lt ${half}
*@end
*@block flip_up
meas tran o_${prefix} max v(${output}) from=${start} to=${stop}
let t_${prefix} = o_${prefix} gt ${half}
*@end
*@block replay
destroy all
${replay_charges}
${alter_at}
${tran}
${replayed}
*@end
*@block replay_charges
let at_${prefix} = ${at}
*@end
*@block replayed
${flip}
let ta_${prefix} = t_${prefix}
print ta_${prefix}
*@end
*@block figures
meas tran dq_${prefix} find v(${prefix}__dq) at=${end}
if t_${prefix} eq 1
meas tran tc_${prefix} when v(${output})=${half} ${edge}=1 td=${start}
meas tran qr_${prefix} integ v(${prefix}__rs) from=${start} to=$$&tc_${prefix}
meas tran qi_${prefix} integ i(V${prefix}_inj) from=${start} to=$$&tc_${prefix}
end
*@end
