* Open-loop response of the op amp from INN, outer loop closed at DC only
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Vinp inp 0 0.5
Vcm cm 0 0.5
Rload out cm 2k
Cload out cm 2p
Xop inp inn out out ibias vdd 0 opamp
Lfb out inn 1g
Cfb inn drive 1
Vdrive drive 0 dc 0 ac 1

* A second op amp whose INN hangs on OUT through 1 F, so that OUT carries the load of the
* input gate that the broken loop takes away from it; its own outer loop is closed at DC only
Rload2 out2 cm 2k
Cload2 out2 cm 2p
Xreplica inp inn2 out2 out2 ibias2 vdd 0 opamp
Ibias2 vdd ibias2 20u
Lfb2 out2 inn2 1g
Chang inn2 out 1

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 1 30g
let gain_real=real(-v(out)/v(inn))
let gain_imag=imag(-v(out)/v(inn))
wrdata inn_open_loop.txt gain_real gain_imag
let points=length(gain_real)
echo "points = $&points"
.endc
.end
