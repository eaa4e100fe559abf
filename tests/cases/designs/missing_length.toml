kit = "ihp-sg13g2"

[cell.pair_case]
generator = "pair"
device = "sg13_lv_pmos"
finger_width = 5.0
fingers = 20
