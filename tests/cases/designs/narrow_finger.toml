kit = "ihp-sg13g2"

[cell.pair_case]
generator = "pair"
device = "sg13_lv_nmos"
finger_width = 0.145
length = 0.5
fingers = 4
