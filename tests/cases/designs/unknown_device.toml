kit = "ihp-sg13g2"

[cell.pair_case]
generator = "pair"
device = "sg13_lv_jfet"
finger_width = 5.0
length = 0.5
fingers = 20
