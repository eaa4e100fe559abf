kit = "ihp-sg13g2"

[cell.res_rz]
generator = "resistor"
resistance = 766.0
# The build asks for every key, so the defaults are written out
width = 1.0
segment_length = 1.2
