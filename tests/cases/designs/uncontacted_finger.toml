kit = "ihp-sg13g2"

# Over the kit minimum, but too narrow for a diffusion contact
[cell.pair_case]
generator = "pair"
device = "sg13_lv_nmos"
finger_width = 0.295
length = 0.5
fingers = 4
