kit = "nokit"

[cell.pair_case]
generator = "pair"
device = "sg13_lv_pmos"
finger_width = 5.0
length = 0.5
fingers = 20
