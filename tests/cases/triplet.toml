# +d, -d, +d on three neighbouring pairs leaves HR3 and HR5 near 1/d (d = 2 degrees: 29.1 dB)
fin = 860e6
error_deg = [0.0, 2.0, -2.0, 2.0, 0.0, 2.0, -2.0, 2.0]

[expect]
hr3_db = 29.1
hr5_db = 29.1
approximate_db = 0.5
