fin = 860e6
vdd = 1.08
supply_ma = 2.5
ripple_ma = 1.0

[expect]
supply_ma = 2.5
power_mw = 2.7
