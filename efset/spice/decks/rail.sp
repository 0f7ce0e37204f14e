* rail playback of ${cell} at ${charge} fC with a fan-out of ${fanout}
.include ${header}
.include ${spice}
vdd vdd 0 {vdd}
