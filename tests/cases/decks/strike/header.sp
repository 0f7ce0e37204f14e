* strikes of nand3_1
.param MC_MM_SWITCH=0
.include /nokit/models_fet_tt.spice
.temp 25
.include /nokit/cells.spice
vdd vdd 0 1.8
