# lo2 late and its complement lo6 early by as much, which moves HR3 and HR5 apart
fin = 470e6
error_deg = [0.0, 0.0, 3.0, 0.0, 0.0, 0.0, -3.0, 0.0]
