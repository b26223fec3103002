fin = 860e6
low = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.3, 0.0]
high = [1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 0.9, 1.2]

[expect]
phase_error_deg = 0.0
outputs_ok = 7
