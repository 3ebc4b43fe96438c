kit = "sky130A"
vdd = 1.8
rated_vdd = 1.8
temperatures = [25, 80, 110]

[idvg]
step = 0.005
vds = [0.05, 1.2, 1.8]

[idvd]
step = 0.01
vgs = [0.6, 0.9, 1.2, 1.5, 1.8]

[sizes]
sky130_fd_pr__nfet_01v8 = [[0.42, 0.15], [0.65, 0.15], [1.0, 0.15]]
sky130_fd_pr__nfet_01v8_lvt = [[0.42, 0.15], [0.65, 0.15], [1.0, 0.15]]
sky130_fd_pr__pfet_01v8 = [[0.42, 0.15], [1.0, 0.15]]
sky130_fd_pr__pfet_01v8_lvt = [[0.42, 0.35], [1.0, 0.35]]
sky130_fd_pr__pfet_01v8_hvt = [[0.42, 0.15], [0.64, 0.15], [1.0, 0.15]]

[fits]
temperature = 25              # C
margin = 0.2                  # V
max_evaluations = 2000        # lmfit's max_nfev for one fit

line_rms_mV = 3.0
line_worst_mV = 5.0
alpha_rms_percent = 2.0
alpha_worst_percent = 5.0
