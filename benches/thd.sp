* Distortion of the inverting amplifier of gain -1, 0.6 Vpp at 1 MHz
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Vcm cm 0 0.5
Rload out cm 2k
Cload out cm 2p
Xop cm inn out out ibias vdd 0 opamp

* 0.3 V amplitude about 0.5 V, through 20 kOhm in and 20 kOhm back
Vin in 0 sin(0.5 0.3 1meg)
Rin in inn 20k
Rfb inn out 20k

.control
set noaskquit
set num_threads=1
tran 2n 5u 0 2n
wrdata thd.txt v(out)

* fourier takes the last period of the run, ten harmonics
fourier 1meg v(out)
let thd_db=db(thd11/100)
echo "thd_db = $&thd_db"
echo "$&thd_db" > thd_ngspice.txt
.endc
.end
