kit = "ihp-sg13g2"

[cell.cap_negative]
generator = "capacitor"
capacitance = -1.6e-12
