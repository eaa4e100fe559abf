* Supply rejection of the unity-gain follower at 1 MHz; the bias reference is an ideal current source
Vdd vdd 0 dc {vdd} ac 1
Ibias vdd ibias 20u
Vinp inp 0 0.5
Vcm cm 0 0.5
Rload out cm 2k
Cload out cm 2p
Xop inp out out out ibias vdd 0 opamp

.control
set noaskquit
set num_threads=1
ac lin 1 1meg 1meg

* OUT per volt on VDD; the follower's gain is one, so this is also referred to the input
let psrr_db=-db(v(out))
echo "psrr_db = $&psrr_db"
.endc
.end
