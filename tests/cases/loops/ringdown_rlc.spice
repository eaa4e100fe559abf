* Toy op amp for the ring-down bench: OUT hangs on L || Rd from a copy of INP, so that with the
* bench's 2 kOhm || 2 pF it is a parallel RLC near 100 MHz whose ring falls to 0.3 each half period
.subckt opamp inp inn out sense ibias vdd vss
Ecopy copy vss inp vss 1
Lring out copy 1.27e-6
Rdamp out copy 2.5e3
Rbias ibias vss 10k
Rsupply vdd vss 1k
.ends opamp
