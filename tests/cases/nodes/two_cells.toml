# Two cells with their node tables, for the tests of efset nodes' rewrite; the values are copied from
# the committed cells.toml.

library = "sky130_fd_sc_hd"
vdd = 1.8
temp = 25
default = ["nand3_1", "inv_8"]

[pulse]
prompt_width_ps = 20.0
prompt_rise_ps = 2.0
edge_ps = 0.01
hold_fall_ps = 2.0
hold_reverse_ps = 50.0
hold_floor_ua = 1.0
messenger_rise_ps = 2.0
messenger_fall_ps = 20.0
rail_margin_mv = 5.0
strike_ns = 0.1
observe_ns = 2.0
playback_fc = 25.0
qcrit_resolution_fc = 0.05
qsat_resolution_fc = 0.01
qmax_fc = 100.0

[sample]
inv_8 = ["Y_A0"]

[proof]
cells = ["inv_8"]
loads = [1, 2, 4]
left_out = ["Y_A1@4"]

[models]
left_out = ["nand3_1/a_109_47_A1B1C0"]

[cell.nand3_1]
inputs = ["A", "B", "C"]
output = "Y"
function = "!(A & B & C)"
load_pin = "A"
load_side = { B = 1, C = 1 }

[cell.inv_8]
inputs = ["A"]
output = "Y"
function = "!A"
load_pin = "A"
load_side = {}

# begin nodes (written by efset nodes)
[[node]]
cell = "nand3_1"
net = "Y"
kind = "output"
stack = false
state = "A=0 B=1 C=1"
diffusion = "n"
off = ["A"]
volts = 1.8
output_volts = 1.8

[[node]]
cell = "nand3_1"
net = "a_109_47"
kind = "internal"
stack = true
state = "A=1 B=1 C=0"
diffusion = "n"
off = ["C"]
volts = 1.3615
output_volts = 1.8

# the inverter in both states
[[node]]
cell = "inv_8"
net = "Y"
kind = "output"
stack = false
state = "A=0"
diffusion = "n"
off = ["A"]
volts = 1.8
output_volts = 1.8

[[node]]
cell = "inv_8"
net = "Y"
kind = "output"
stack = false
state = "A=1"
diffusion = "p"
off = ["A"]
volts = 0.0
output_volts = 0.0
# end nodes
