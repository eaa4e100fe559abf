kit = "ihp-sg13g2"

[cell.pair_case
generator = "pair"
