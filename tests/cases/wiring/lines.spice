* made-up extraction of the cell lines of tests/cases/wiring_layouts.py
.subckt lines A B C D
Cw0 A__n1 B 1.2e-15
Cw1 A C 0.1e-15
Cw2 A__n2 D 0.7e-15
Cw3 B C 0.5e-15
Rw0 A A__n1 2.0
.ends lines
