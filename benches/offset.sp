* Input offset of the unity-gain follower at VCM = 0.5 V, mismatch drawn by the kit per sample
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Vinp inp 0 0.5
Vcm cm 0 0.5
Rload out cm 2k
Cload out cm 2p
Xop inp out out out ibias vdd 0 opamp

.control
set noaskquit
set num_threads=1
op
let vos_mv=(v(out)-v(inp))*1000
echo "vos_mv = $&vos_mv"
.endc
.end
