exponent = 0.16
recovery_slope = 0.1          # per decade
recovery_reference_s = 1e-6
voltage_exponent = 3.0
lifetime_years = 5.0
anchor_vdd = 1.2
