kit = "sky130A"
vdd = 1.8
rated_vdd = 1.8
temperatures = [25]

[idvg]
step = 0.005
vds = [0.05, 1.8]

[idvd]
step = 0.01
vgs = [0.6, 0.9, 1.2, 1.5, 1.8]

[sizes]
sky130_fd_pr__nfet_01v8 = [[0.65, 0.15]]
sky130_fd_pr__nfet_03v3_nvt = [[1.0, 0.5]]
