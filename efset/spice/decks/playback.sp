${header}
${includes}
${copies}
.control
tran 1p ${stop} 0 1p
${write}
${measures}
.endc
.end
*@block includes
.include ${path}
*@end
*@block write
write playback.raw ${vectors}
*@end
*@block measures
${pieces}
meas tran dq_${prefix} find ${counter} at=${end}
meas tran qe_${prefix} find v(${output}) at=${end}
${reverse}
*@end
*@block pieces
meas tran lo_${prefix}_${number} min v(${piece}) from=${start} to=${end}
meas tran hi_${prefix}_${number} max v(${piece}) from=${start} to=${end}
*@end
*@block reverse
meas tran rv_${prefix} find ${vector} at=${end}
*@end
