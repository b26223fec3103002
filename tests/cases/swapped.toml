# lo2 and lo3 exchanged
fin = 860e6
order = [0, 1, 3, 2, 4, 5, 6, 7]

[expect]
phase_error_deg = 45.0
outputs_ok = 6
