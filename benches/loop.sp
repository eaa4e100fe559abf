* Loop gain of the unity-gain follower
* Follower input, 0.5 V unless a row sets it
.param level=0.5
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Vinp inp 0 {level}
Vcm cm 0 0.5
Rload out cm 2k
Cload out cm 2p
Xop inp fb out out ibias vdd 0 opamp

* Tian probe between OUT and INN
Vprobe fb out dc 0 ac 0
Iprobe 0 out dc 0 ac 0

.control
set noaskquit
set num_threads=1

* inject a voltage, then a current
alter vprobe acmag=1
ac dec 100 1 30g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 1 30g

* combine both runs into the loop gain
* i(vprobe) runs from fb to out inside the probe, which sets the signs of tv and ix
let tv=-ac1.v(out)/ac1.v(fb)
let ix=-ac2.i(vprobe)
let ti=(1-ix)/ix
let loop=(tv*ti-1)/(tv+ti+2)
let mag=db(loop)
let loop_deg=180/pi*cph(loop)
let start_deg=loop_deg[0]
let loop_deg=loop_deg-start_deg
let gain_db=mag[0]
let last=length(mag)-1
let end_db=mag[last]

* refuse positive feedback at 1 Hz and a loop that never crosses 0 dB
if abs(start_deg) >= 90
  echo "Error: the loop gain at 1 Hz has a phase of $&start_deg deg, so the feedback is not negative"
  quit 1
end
if gain_db <= 0
  echo "Error: the loop gain at 1 Hz is $&gain_db dB, so it never crosses 0 dB"
  quit 1
end
if end_db >= 0
  echo "Error: the loop gain is still $&end_db dB at 30 GHz, so it never crosses 0 dB"
  quit 1
end

* leave the loop gain for the gain margin and the peaking
wrdata loop.txt loop

meas ac crossing_hz when mag=0 fall=1
meas ac crossing_deg find loop_deg at=crossing_hz
let ugf_mhz=crossing_hz/1e6
let pm_deg=180+crossing_deg
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
