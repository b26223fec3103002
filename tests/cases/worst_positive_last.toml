fin = 860e6
error_deg = [0.0, -2.0, 0.0, 0.0, 0.0, 3.0, 0.0, 0.0]

[expect]
phase_error_deg = 2.875
