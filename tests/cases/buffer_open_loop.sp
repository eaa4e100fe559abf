* Open-loop response of the output buffer, its own loop and the outer loop closed at DC only
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Vinp inp 0 0.5
Vcm cm 0 0.5
Rload out cm 2k
Cload out cm 2p
Xop inp inn out sense ibias vdd 0 opamp
Lfb out inn 1g
Cfb inn 0 1
Lsense out held 1g
Csense held 0 1
Vsense sense held dc 0 ac 1

* A second op amp whose SENSE hangs on OUT, so that OUT carries the load of the sensing
* gates that the broken loop takes away from it
Rload2 out2 cm 2k
Cload2 out2 cm 2p
Xreplica inp inn2 out2 out ibias2 vdd 0 opamp
Ibias2 vdd ibias2 20u
Lfb2 out2 inn2 1g
Cfb2 inn2 0 1

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
* start at 1 kHz, as the buffer bench does, so that both phases are referred to the same point
ac dec 100 1k 30g
let gain_real=real(-v(out)/v(sense))
let gain_imag=imag(-v(out)/v(sense))
wrdata buffer_open_loop.txt gain_real gain_imag
let points=length(gain_real)
echo "points = $&points"
.endc
.end
