fin = 470e6
error_deg = [0.0, 0.0, 0.0, 2.0, 0.0, 0.0, 0.0, 0.0]

[expect]
phase_error_deg = 1.75
phi_deg = [-0.25, -0.25, -0.25, 1.75, -0.25, -0.25, -0.25, -0.25]
outputs_ok = 8
