kit = "ihp-sg13g2"

# Unit side under the kit's 1.14 um minimum for cap_cmim
[cell.cap_small_unit]
generator = "capacitor"
capacitance = 1.6e-12
unit = 1.0
