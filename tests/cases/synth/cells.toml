kit_header = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
reference_corner = "tt_025C_1v80"
max_transients_per_deck = 5000
kit_lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

[axes.1v80]
slews_ns = [0.01, 0.1, 1.5]

[axes.1v20]
slews_ns = [0.01, 0.1, 1.5]

[cell.sa_inv_1]
counterpart = "sky130_fd_sc_hd__inv_1"
inputs = ["A"]
output = "Y"
function = "!A"
loads_pf = [0.0005, 0.01, 0.18]

[cell.sa_buf_1]
counterpart = "sky130_fd_sc_hd__buf_1"
inputs = ["A"]
output = "X"
function = "A"
loads_pf = [0.0005, 0.01, 0.13]

[cell.sa_nand2_1]
counterpart = "sky130_fd_sc_hd__nand2_1"
inputs = ["A", "B"]
output = "Y"
function = "!(A&B)"
loads_pf = [0.0005, 0.01, 0.17]

# sa_inv_4 and sa_mux2_1 take load axes of other lengths, so the library holds three table sizes
[cell.sa_inv_4]
counterpart = "sky130_fd_sc_hd__inv_4"
inputs = ["A"]
output = "Y"
function = "!A"
loads_pf = [0.0005, 0.003, 0.017, 0.097, 0.56]

[cell.sa_nor3_1]
counterpart = "sky130_fd_sc_hd__nor3_1"
inputs = ["A", "B", "C"]
output = "Y"
function = "!(A|B|C)"
loads_pf = [0.0005, 0.005, 0.052]

[cell.sa_a22oi_1]
counterpart = "sky130_fd_sc_hd__a22oi_1"
inputs = ["A1", "A2", "B1", "B2"]
output = "Y"
function = "!((A1&A2)|(B1&B2))"
loads_pf = [0.0005, 0.007, 0.089]

[cell.sa_mux2_1]
counterpart = "sky130_fd_sc_hd__mux2_1"
inputs = ["A0", "A1", "S"]
output = "X"
function = "(A0&!S)|(A1&S)"
loads_pf = [0.0005, 0.004, 0.025, 0.17]

[cell.sa_ebufn_1]
counterpart = "sky130_fd_sc_hd__ebufn_1"
inputs = ["A", "TE_B"]
output = "Z"
function = "A"
three_state = "TE_B"
compared = false
loads_pf = [0.0005, 0.006, 0.076]
