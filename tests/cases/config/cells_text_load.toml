kit_header = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
reference_corner = "tt_025C_1v80"
max_transients_per_deck = 5000
kit_lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

[axes.1v80]
slews_ns = [0.01, 0.1, 1.0]

[cell.sa_inv_1]
counterpart = "sky130_fd_sc_hd__inv_1"
inputs = ["A"]
output = "Y"
function = "!A"
loads_pf = [0.0005, "heavy", 0.05]
