kit = "nokit"

[cell.cap_nokit]
generator = "capacitor"
capacitance = 1.6e-12
