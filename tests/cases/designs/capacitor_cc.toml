kit = "ihp-sg13g2"

# Miller capacitor Cc of the op amp
[cell.cap_cc]
generator = "capacitor"
capacitance = 1.6e-12
