# the leading sequence: lo_k leads lo0 by k x 45 degrees
fin = 860e6
order = [0, 7, 6, 5, 4, 3, 2, 1]

[expect]
outputs_ok_at_most = 2
phase_error_deg_at_least = 45.0
