fin = 860e6
duty_pct = [50.0, 50.0, 50.0, 50.0, 53.0, 50.0, 50.0, 47.5]

[expect]
duty_pct = [50.0, 50.0, 50.0, 50.0, 53.0, 50.0, 50.0, 47.5]
phase_error_deg = 0.0
