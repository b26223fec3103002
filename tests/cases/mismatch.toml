# independent edges of 1 degree sigma: E[sqrt(chi2_7 / 8)] / c4(8) = 0.935
fin = 860e6
sigma_deg = 1.0
samples = 400
seed = 20261222

[expect]
phase_rms_deg = 0.935
tolerance = 0.03
