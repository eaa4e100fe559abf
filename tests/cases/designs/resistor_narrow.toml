kit = "ihp-sg13g2"

[cell.res_case]
generator = "resistor"
resistance = 766.0
width = 0.45
segment_length = 1.2
