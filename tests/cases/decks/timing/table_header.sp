* operating point dump
.param MC_MM_SWITCH=0
.include nokit/models_tt.spice
.temp 25
