# harmonic_worst_early turned by four outputs, so the worst sum moves to a late index
fin = 860e6
error_deg = [0.0, 0.0, 1.0, 0.0, 0.0, 3.0, 0.0, 0.0]
