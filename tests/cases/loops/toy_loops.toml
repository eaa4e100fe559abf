# Ideal loops for the benches: a VCVS of gain a0 behind buffered RC poles, with ro in series
# with the output and ri from INN to VSS, so that both sides of the probe are loaded.
# The benches add their own load of 2 kOhm || 2 pF.
#
# After its poles a loop can hold further buffered stages, in this order: a pure delay
# (delay_s), a second-order low-pass (resonance = [f_hz, q]) and a notch whose zero pair and
# pole pair share one frequency (notch = [f_hz, q_zero, q_pole]).

[[loop]]
name = "one_pole"
a0 = 1000.0
poles_hz = [1e5]
ro = 100.0
ri = 10e3

[[loop]]
name = "two_poles"
a0 = 1000.0
poles_hz = [1e5, 150e6]
ro = 100.0
ri = 10e3

[[loop]]
name = "three_poles_unstable"
a0 = 1000.0
poles_hz = [1e6, 1e6, 1e6]
ro = 100.0
ri = 10e3

[[loop]]
name = "high_output_resistance"
a0 = 1000.0
poles_hz = [1e5]
ro = 10e3
ri = 10e3

# An ro of 1 mOhm leaves the load's divider at 1 - 6e-7 and its pole far above 30 GHz
[[loop]]
name = "three_poles_6_db"
a0 = 4.0
poles_hz = [10e6, 10e6, 10e6]
ro = 1e-3
ri = 10e3

[[loop]]
name = "two_poles_low_ro"
a0 = 1000.0
poles_hz = [1e5, 150e6]
ro = 1e-3
ri = 10e3

# Gain margins of 7.9 dB and 8.1 dB, either side of the signoff row's 8 dB
[[loop]]
name = "three_poles_7_9_db"
a0 = 3.22173821
poles_hz = [10e6, 10e6, 10e6]
ro = 1e-3
ri = 10e3

[[loop]]
name = "three_poles_8_1_db"
a0 = 3.14840249
poles_hz = [10e6, 10e6, 10e6]
ro = 1e-3
ri = 10e3

# Crosses -180 deg near 500 MHz and -540 deg near 2.5 GHz, where |T| is 14 dB lower
[[loop]]
name = "pole_and_delay"
a0 = 1000.0
poles_hz = [150e3]
delay_s = 0.5e-9
ro = 1e-3
ri = 10e3

# The resonance lifts |T| where it crosses -540 deg, now at 2 GHz, above |T| at -180 deg
[[loop]]
name = "delay_and_resonance"
a0 = 1000.0
poles_hz = [150e3]
delay_s = 0.5e-9
resonance = [2e9, 5.0]
ro = 1e-3
ri = 10e3

# The notch lies midway between the loop bench's points 769 and 770, which ngspice spreads
# evenly over 1047 steps from 1 Hz to 30 GHz
[[loop]]
name = "notch_past_crossing"
a0 = 2.5
poles_hz = [10e6, 10e6, 10e6]
notch = [50145713.6, 1000.0, 1.0]
ro = 1e-3
ri = 10e3

[[loop]]
name = "below_0_db"
a0 = 0.5
poles_hz = [1e5]
ro = 100.0
ri = 10e3
fails = "never crosses 0 dB"

[[loop]]
name = "above_0_db_at_30_ghz"
a0 = 1e6
poles_hz = [1e6]
ro = 1.0
ri = 10e3
fails = "never crosses 0 dB"

[[loop]]
name = "positive_feedback"
a0 = -1000.0
poles_hz = [1e5]
ro = 100.0
ri = 10e3
fails = "feedback is not negative"
