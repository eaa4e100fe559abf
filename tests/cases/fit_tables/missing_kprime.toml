[[fit]]
corner = "tt"
device = "sg13_lv_nmos"
length = 0.13
width = 1.0
vt = 0.4
lambda = 0.4
