# lo0's first edge at 0, 0.5 T and 0.9 T, so the eight edges straddle a period boundary
fin = 860e6
starts_deg = [0.0, 180.0, 324.0]

[expect]
phase_error_deg = 0.0
