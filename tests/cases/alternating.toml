fin = 860e6
error_deg = [1.0, -1.0, 1.0, -1.0, 1.0, -1.0, 1.0, -1.0]

[expect]
phase_error_deg = 1.0
phase_rms_deg = 1.036
