* Local loop of the output buffer and the follower window
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Vinp inp 0 0.5
Vcm cm 0 0.5
Rload out cm 2k
Cload out cm 2p
Xop inp inn out sense ibias vdd 0 opamp

* Outer loop closed at DC only
Lfb out inn 1g
Cfb inn 0 1

* Tian probe between OUT and SENSE
Vprobe sense out dc 0 ac 0
Iprobe 0 out dc 0 ac 0

.control
set noaskquit
set num_threads=1

* inject a voltage, then a current
alter vprobe acmag=1
ac dec 100 1k 30g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 1k 30g

* combine both runs into the loop gain, signs as in loop.sp
let tv=-ac1.v(out)/ac1.v(sense)
let ix=-ac2.i(vprobe)
let ti=(1-ix)/ix
let loop=(tv*ti-1)/(tv+ti+2)
wrdata buffer_loop.txt loop

* sweep the follower across the output range
dc vinp 0.1 0.9 2m
wrdata buffer_window.txt v(inp) v(out)
.endc
.end
