fin = 860e6
periods = 3
