kit = "ihp-sg13g2"

# Under half of one 7 um unit
[cell.cap_tiny]
generator = "capacitor"
capacitance = 1.0e-15
