kit = "ihp-sg13g2"

[cell.pair_nmos]
generator = "pair"
device = "sg13_lv_nmos"
finger_width = 0.3
length = 0.13
fingers = 4

[cell.ring_ptap]
generator = "guard_ring"
width = 3.0
height = 2.0
inner_tap = "ptap"
