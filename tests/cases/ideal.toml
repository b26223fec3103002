fin = 860e6

[expect]
phase_error_deg = 0.0
phase_rms_deg = 0.0
outputs_ok = 8
