fit = 3
