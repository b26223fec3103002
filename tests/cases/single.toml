fin = 470e6
error_deg = [0.0, 0.0, 3.0, 0.0, 0.0, 0.0, 0.0, 0.0]
