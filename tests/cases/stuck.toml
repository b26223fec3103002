fin = 860e6
stuck = [5]
