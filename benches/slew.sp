* Slew of the unity-gain follower on both edges
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Vcm cm 0 0.5
Rload out cm 2k
Cload out cm 2p
Xop inp out out out ibias vdd 0 opamp

* 0.2 V to 0.6 V at 10 ns and back at 110 ns, 10 ps edges
Vinp inp 0 pwl(0 0.2 10n 0.2 10.01n 0.6 110n 0.6 110.01n 0.2)

.control
set noaskquit
set num_threads=1
tran 42p 200n 0 42p

* settled levels of OUT before each edge and at the end
meas tran low avg v(out) from=5n to=10n
meas tran high avg v(out) from=105n to=110n
meas tran back avg v(out) from=195n to=200n
let swing_up=high-low
let swing_down=high-back
if swing_up <= 0.1
  echo "Error: OUT rises by only $&swing_up V after the step"
  quit 1
end
if swing_down <= 0.1
  echo "Error: OUT falls by only $&swing_down V after the step"
  quit 1
end

* 10 and 90 percent of each edge between the settled levels
let rise_10=low+0.1*swing_up
let rise_90=low+0.9*swing_up
let fall_90=back+0.9*swing_down
let fall_10=back+0.1*swing_down
meas tran rise_start when v(out)=$&rise_10 rise=1 from=10n to=110n
meas tran rise_end when v(out)=$&rise_90 rise=1 from=10n to=110n
meas tran fall_start when v(out)=$&fall_90 fall=1 from=110n to=200n
meas tran fall_end when v(out)=$&fall_10 fall=1 from=110n to=200n
let rise_vus=0.8*swing_up/(rise_end-rise_start)/1e6
let fall_vus=0.8*swing_down/(fall_end-fall_start)/1e6
echo "rise_vus = $&rise_vus"
echo "fall_vus = $&fall_vus"
.endc
.end
