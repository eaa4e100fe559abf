* Input-referred noise of the unity-gain follower at 1 MHz
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Vinp inp 0 dc 0.5 ac 1
Vcm cm 0 0.5
Rload out cm 2k
Cload out cm 2p
Xop inp out out out ibias vdd 0 opamp

.control
set noaskquit
set num_threads=1
noise v(out) vinp lin 1 1meg 1meg
setplot noise1
let vn_nv=inoise_spectrum*1e9
echo "vn_nv = $&vn_nv"
.endc
.end
