* Ring-down of the follower after a current step into OUT
* Follower input, 0.5 V unless a row sets it
.param level=0.5
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Vinp inp 0 {level}
Vcm cm 0 0.5
Rload out cm 2k
Cload out cm 2p
Xop inp out out out ibias vdd 0 opamp

* 50 uA step into OUT, rising at 1 ns and falling at 26 ns
Istep 0 step pulse(0 50u 1n 10p 10p 25n 100n)
Vstep step out 0

.control
set noaskquit
set num_threads=1
tran 11p 51n 0 11p
wrdata ringdown.txt v(out) i(vstep)
.endc
.end
