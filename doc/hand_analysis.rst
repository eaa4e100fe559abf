Hand analysis
=============

Lecture examples
----------------

The module ``sg13blocks.analysis.examples`` recomputes the printed figures of two worked examples in Lecture 300, Buffered Op Amps. Example 7.1-1 finds the output resistance of the simple shunt feedback buffer, and Example 7.1-2 designs the class-A op amp with a BJT output follower. The output resistance of Fig. 7.1-11 (Two-Stage Op Amp with a Class-A BJT Output Buffer Stage) is included as well. Every figure is computed from the values that the lecture states and from the model parameters of Table 3.1-2 (Allen and Holberg), which are held in the module as ``MODEL``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - NMOS
     - PMOS
   * - K' (uA/V2)
     - 110
     - 50
   * - VT0 (V)
     - 0.7
     - -0.7
   * - gamma (V^0.5)
     - 0.4
     - 0.57
   * - lambda (1/V)
     - 0.04
     - 0.05
   * - 2 phi_F (V)
     - 0.7
     - 0.8

Example 7.1-2 adds beta_F = 100 and a thermal voltage of 0.0258 V.

A computed figure matches the lecture when, rounded half up to the number of decimals that the lecture prints, it equals the printed value. A figure that does not match is listed as a mismatch and keeps its computed value. A printed value that is not a plain decimal number (such as ``1O4.2``) is refused with a ``ValueError``.

You can print the report with the following command. It exits with status 0 even when there are mismatches, because they are findings about the lecture and not failures of the code.

.. code-block:: text

   python3 -m sg13blocks.analysis.examples

A run of that command gives this report:

::

   Lecture 300, Buffered Op Amps
   A figure matches when the computed value, rounded half up to the printed digits, equals the printed one.
   figure             computed  printed  unit  match

   Example 7.1-1
   Ro                  11.1111    11.11  kOhm  yes
   gm2                  469.04      469  uS    yes
   gm4                  100.00      100  uS    yes
   gm6                    1.00        1  mS    yes
   LG                   52.116    104.2        no
   Rout                 209.19      106  Ohm   no
   Mismatches: LG (52.1 against printed 104.2), Rout (209 Ohm against printed 106 Ohm).
   Without the 1/2, (gm2/gm4)(gm6 + gm7) Ro = 104.2 and Ro/(1 + LG) = 106 Ohm as printed. Rout stays at the formula's 209 Ohm.

   Two-Stage Op Amp with a Class-A BJT Output Buffer Stage (Fig. 7.1-11)
   1/gm10               51.600     51.6  Ohm   yes
   1/(gm9(1+beta))       6.675      6.7  Ohm   yes
   Rout                 58.275     58.3  Ohm   yes
   No mismatches.

   Example 7.1-2
   I11                    1.00        1  mA    yes
   W11                 1466.67     1467  um    yes
   1/gm10               25.800     25.8  Ohm   yes
   IB10 at 2 mA          19.80       20  uA    yes
   W8                   146.67      146  um    no
   gm9 for Rout        133.437    133.4  uS    yes
   W/L for Rout        0.80933    0.809        yes
   gm9                  469.04      469  uS    yes
   gmbs9                57.090     57.1  uS    yes
   A_MOS              0.876498   0.8765  V/V   yes
   A_BJT               0.95093    0.951  V/V   yes
   Avd(0)              6482.05     6483  V/V   no
   I total             1255.00     1255  uA    yes
   P                    6.2750     6.27  mW    no
   Mismatches: W8 (147 um against printed 146 um), Avd(0) (6482 V/V against printed 6483 V/V), P (6.28 mW against printed 6.27 mW).
   The printed 6483 follows from the rounded gains, 7777 x 0.8765 x 0.951 = 6482.53.
   I total is 30 + 30 + 95 + 100 + 1000 uA (reference, tail, M7, M8, M11), so P is 6.275 mW exactly.

The five mismatches have four causes.

- The lecture's formula LG = gm2/(2 gm4) (gm6 + gm7) Ro gives a loop gain of 52.1 and an output resistance of 209 Ohm. The printed 104.2 is the same product without the factor 1/2, and the printed 106 Ohm follows from that product. The module reports the formula's 209 Ohm as its result.
- W8 = 44 um (100/30) is 146.67 um, which rounds to 147 um, while the lecture prints 146 um.
- A_vd(0) is 7777 A_MOS A_BJT, where 7777 is the two-stage gain that the lecture carries over from Example 6.3-1. With the follower gains as computed (0.876498 and 0.950932) the product is 6482. The printed 6483 comes from the rounded gains 0.8765 and 0.951, whose product is 6482.53.
- The power is 5 V times 1255 uA, which is 6.275 mW exactly. That rounds up to 6.28 mW, and the lecture prints 6.27 mW.

The lecture does not list the currents that make up 1255 uA. The module adds the 30 uA reference of the mirror ratios, the 30 uA tail of Example 6.3-1, I7 = 95 uA from the Class-AB slides, I8 = 100 uA and I11 = 1 mA, and that sum is exactly 1255 uA.

Note that A_MOS is gm9/(gm9 + gmbs9 + gds9 + gds8), with gds9 = lambda_N 100 uA = 4 uS and gds8 = lambda_P 100 uA = 5 uS, as in the lecture's line. The gain formula of Fig. 7.1-11 also has a g_pi10 term, which the example leaves out, and so does the module.

The tests in ``tests/test_examples.py`` check every figure against its printed value, the movement of the Example 7.1-2 figures when a model parameter, the thermal voltage or a specification is changed, the rounding rule at the half-unit of the last printed digit, and the refusal of a garbled printed value. You can run them with ``python3 -m pytest -v tests/test_examples.py``.

Process fit
-----------

The square-law parameters K', VT and lambda of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` are fitted to ngspice sweeps of the kit's models. One finger of every geometry that the design uses (device type, length and finger width) is swept in VGS at VDS = 0.6 V, with source and bulk tied, at tt (27 C), ss_hot (ss, 85 C) and ff_cold (ff, -40 C). The square law is fitted to sqrt(Id) over the points where gm/Id lies between 3 and 8, and lambda is taken from gds/Id there. The sweep is made at each finger width in use, because narrow NMOS fingers at L = 0.13 um carry noticeably less current per micron than wide ones.

You can regenerate the tables with the following command. It reads the geometries from designs/opamp.toml and needs ngspice and the kit.

.. code-block:: text

   python3 -m sg13blocks.analysis.process_fit

It writes sg13blocks/analysis/data/process_fit.toml (the fits, the body-effect shifts, the kit's mismatch coefficients and the passive corner values), sg13blocks/analysis/data/gm_id.csv (the sweeps at 0.6 V) and sg13blocks/analysis/data/gds_vds.csv (the sweeps at lower VDS). Each says in its first line that it is generated. The test ``test_committed_tables_match_a_new_run`` reruns the generator and fails when any table differs from the committed one.

The fits at tt are listed below. The table is generated from process_fit.toml by ``python3 -m sg13blocks.analysis.doc_tables``, which writes doc/process_fit_table.rst. ``make process`` runs it after the refit, and ``make doc`` runs it alone. The tests in ``tests/test_doc_tables.py`` fail when the committed table differs from a new run or from the fit at its printed digits.

.. include:: process_fit_table.rst

Every device's VGS, gm, gds, capacitances and noise are read from the swept tables at its current density and its own VDS; the square law is kept for VT, which sets the saturation margin of the unit devices. The same command sweeps every geometry again at VDS = 0.1, 0.2, 0.3 and 0.45 V, at every other gate step and for the current, gm and gds only, into sg13blocks/analysis/data/gds_vds.csv. Under 0.6 V, log Id at each gate step runs in VDS as a monotone cubic (PCHIP) through the four lower sweeps and the main one, and gds is its slope, so a device near the edge of saturation (M5 and MAT at about 0.25 V, the NMOS tail MNT at 0.13 V) carries the current and gds that the kit's model gives there. A parabola through the three nearest sweeps, used first, read M5's gds 70 percent high at ss_hot (105 uS against 62 uS in ngspice at a VSD of 0.23 V), and with it the supply rejection 6.7 dB low; the cubic reads 67 uS. Above 0.6 V the density is referred to 0.6 V through gds/Id. A mirror copy carries its diode's current times the unit ratio times the ratio of the two devices' currents at the diode's VGS, each at its own VDS.

The body effect is fitted as well: each geometry is swept once more with its source 0.3 V above its bulk, and the rise of VGS at equal current, taken as the median over the points with gm/Id from 10 to 20, is stored as body_shift in process_fit.toml (31 to 37 mV for the NMOS and 43 to 52 mV for the PMOS geometries at tt). Other source voltages follow the law gamma (sqrt(0.8 V + VSB) - sqrt(0.8 V)). It matters for the PMOS error pair in its VDD well (source 0.25 V under VDD, VSG up by 31 mV), for the NMOS pair and the switch on the NMOS tail node, and for the cascodes. The tests in ``tests/test_process.py`` compare the low-VDS current and gds at two points, and the body shift at one, with ngspice.

Sizing
------

The sizing module turns the inputs in the ``[sizing]`` table of designs/opamp.toml into the W, L and finger count of every device and into predicted figures at each corner. The inputs are the supply, VCM, the load, IBIAS, Cc, the nulling resistor as a multiple of 1/gm6, the buffer's lag, a length and finger width per group of unit fingers, the unit count of every mirror device, and the length, gm/Id and finger width of each pair. Design currents follow from IBIAS and the unit counts, and the module stops with an error when the counts don't balance M6 against M7, M8 against M9, the two diodes, the two bleeds or the two cascodes, or when the bleeds leave the diodes no current. A design is tuned by changing these inputs, and every cell takes its size from the sizing (``size = "M1"``, ``size = "sink"`` and so on).

.. list-table::
   :header-rows: 1

   * - Device
     - Role
   * - MB1, MB2
     - NMOS diode on IBIAS and its copy
   * - MC1, MC2
     - bias cascodes: MC1 stacked on MB1 as a diode, MC2 holding MB2's drain at MB1's VGS
   * - MBL3, MBL4
     - bleeds beside the error amplifier's diodes, copies of MB1
   * - MB3
     - PMOS bias diode
   * - M5, M7, MAT
     - first-stage tail, second-stage source, error-amplifier tail
   * - M1, M2
     - input pair (M2 is the non-inverting input)
   * - M3, M4
     - first-stage NMOS mirror load
   * - M6
     - second-stage common source
   * - MA1, MA2
     - error pair (MA1 on the buffer input, MA2 on OUT)
   * - MA3, MA4
     - NMOS diode loads of the error pair
   * - MN, MP
     - NMOS copy of MA4 and the PMOS diode that it feeds
   * - M9, M8
     - NMOS and PMOS output devices

The figures come from a nodal model of the whole amplifier with the small-signal values of every device at its corner. Every device is a transconductance from gate to source with gds from drain to source, cgd between gate and drain, the rest of cgg between gate and source, the intrinsic drain-gate transcapacitance cdg (the channel's charge that a rise of the gate pulls through the drain rather than the source, up to a third of cgg in moderate inversion, taken from the sweep) from gate to drain, and its drain junction (and the source junction of a device on an inner node) to AC ground; the input pair's drain junctions lie in its own well, on the tail. The model holds the mirror pole, the nulling resistor and Cc, the tails of all three pairs as nodes, the switch and its PMOS mirror, the bias gates of MB3 and MB1 (whose copies M7, MBL3 and MBL4 couple back through their cgd), both gate nodes of the buffer with their lag networks, the fold, the body transconductance of the error pairs and the switch, and the load. The open-loop response is driven at M2's gate, through its gm and its gate capacitance. The currents at each corner are solved together with the node voltages: every mirror copy carries its diode's current at its own VDS, the NMOS tail's node settles where MNT's current (which falls with its VDS) meets what the NMOS pair and the switch take at their VGS, the switch's share is steered into the PMOS tail, and the error pairs split their tails so that M8 and M9 carry the same current. The open-loop gain, UGF and phase margin are read from the response at M2's gate, and the buffer's local margin from its own loop broken at the sense gates of MA2 and MA6. Rout is the output impedance at 1 MHz with the inputs grounded and the load removed. The slew figure is that of the follower bench (0.2 V to 0.6 V, 10 to 90 percent), which slews at I5/Cc until the error falls to I5/gm1 and then settles with the UGF. Offset counts the VT and mobility mismatch of the pair and of the mirror load, and noise counts the thermal and flicker noise of M1 to M4 at 1 MHz. You can print the report with the following command.

.. code-block:: text

   python3 -m sg13blocks.analysis.sizing

A run of that command on the committed design gives:

::

   Devices (W and L in um, at tt, each copy at its own VDS; the switch takes part of the NMOS tail)
   device type                 W     L fingers finger   Id uA    VGS    VDS    gm uS  gm/Id
   MB1    sg13_lv_nmos      8.00  0.50       8   1.00    20.0  0.357  0.357    327.3   16.4
   MB2    sg13_lv_nmos      8.00  0.50       8   1.00    20.0  0.357  0.357    327.3   16.4
   MBL3   sg13_lv_nmos     12.00  0.50      12   1.00    33.4  0.357  0.512    528.0   15.8
   MBL4   sg13_lv_nmos     12.00  0.50      12   1.00    33.3  0.357  0.509    527.2   15.8
   MC1    sg13_lv_nmos      4.00  0.50       4   1.00    20.0  0.445  0.445    257.0   12.9
   MC2    sg13_lv_nmos      4.00  0.50       4   1.00    20.0  0.449  0.351    256.6   12.8
   MB3    sg13_lv_pmos     12.00  0.50       4   3.00    20.0  0.492  0.492    242.2   12.1
   M5     sg13_lv_pmos     96.00  0.50      32   3.00   151.6  0.492  0.249   1830.3   12.1
   M7     sg13_lv_pmos    144.00  0.50      48   3.00   247.7  0.492  0.700   2959.6   11.9
   MAT    sg13_lv_pmos     54.00  0.50      18   3.00    85.0  0.492  0.241   1025.7   12.1
   MTB    sg13_lv_pmos      6.00  0.50       2   3.00    10.5  0.492  0.877    126.0   11.9
   MRB    sg13_lv_pmos      6.00  0.50       2   3.00    10.3  0.492  0.718    123.6   11.9
   M3     sg13_lv_nmos     21.00  0.90      12   1.75    75.8  0.388  0.388    911.5   12.0
   M4     sg13_lv_nmos     21.00  0.90      12   1.75    75.8  0.388  0.388    911.5   12.0
   M6     sg13_lv_nmos     56.00  0.35      28   2.00   247.7  0.387  0.500   3650.1   14.7
   MA3    sg13_lv_nmos      8.00  0.13       8   1.00    46.5  0.512  0.512    693.1   14.9
   MA4    sg13_lv_nmos      4.00  0.13       4   1.00    22.1  0.509  0.509    332.5   15.1
   MN     sg13_lv_nmos      4.00  0.13       4   1.00    27.1  0.511  0.709    386.0   14.3
   M9     sg13_lv_nmos    148.00  0.13     148   1.00   851.3  0.513  0.500  12725.6   14.9
   MP     sg13_lv_pmos     16.00  0.20       8   2.00    42.8  0.491  0.491    589.4   13.8
   M8     sg13_lv_pmos    296.00  0.20     148   2.00   851.3  0.491  0.700  11473.1   13.5
   MTD    sg13_lv_nmos      8.00  0.50       8   1.00    10.5  0.323  0.323    211.0   20.0
   MNT    sg13_lv_nmos     64.00  0.50      64   1.00    67.3  0.322  0.129   1405.7   20.9
   MSW    sg13_lv_nmos     16.00  0.50      16   1.00    34.0  0.352  0.615    574.3   16.9
   MR     sg13_lv_nmos      2.00  2.00       2   1.00    10.3  0.482  0.482     79.0    7.6
   MA7    sg13_lv_pmos      8.00  0.50       4   2.00    17.6  0.514  0.514    192.7   10.9
   MA8    sg13_lv_pmos      8.00  0.50       4   2.00    18.0  0.514  0.688    195.0   10.8
   MS1    sg13_lv_pmos     32.00  0.50      16   2.00    34.0  0.456  0.456    491.1   14.4
   MS2    sg13_lv_pmos     32.00  0.50      16   2.00    32.3  0.456  0.241    465.2   14.4
   M1     sg13_lv_pmos     80.00  0.50      16   5.00    75.8  0.451  0.564   1137.2   15.0
   M2     sg13_lv_pmos     80.00  0.50      16   5.00    75.8  0.451  0.564   1137.2   15.0
   MA1    sg13_lv_pmos     60.00  0.13      12   5.00    61.9  0.459  0.447   1293.0   20.9
   MA2    sg13_lv_pmos     60.00  0.13      12   5.00    55.4  0.454  0.450   1172.0   21.2
   MA5    sg13_lv_nmos     40.00  0.13       8   5.00    15.7  0.363  0.580    443.2   28.1
   MA6    sg13_lv_nmos     40.00  0.13       8   5.00    17.6  0.368  0.557    498.4   28.3

   Passives at tt
   Cc 1.75 pF, Rz 663 Ohm, lag 455 Ohm in series with 3.65 pF on each buffer diode node

   Predicted figures
   figure                                  tt    ss_hot   ff_cold
   gain (dB)                             52.4      51.4      53.5
   UGF (MHz)                             91.0      69.4     126.4
   phase margin (deg)                    79.8      80.9      78.5
   Rout at 1 MHz (Ohm)                   36.8      43.2      29.9
   nulling zero (MHz)                     234       201       273
   second pole (MHz)                     1126       975      1336
   buffer loop crossing (MHz)             260       218       319
   buffer local margin (deg)             69.7      74.6      64.2
   buffer A G (mS)                      31.75     26.70     38.34
   1/(A G + gds8 + gds9) (Ohm)           30.4      36.1      25.3
   buffer loaded gain                   0.951     0.946     0.959
   supply current (mA)                  1.541     1.484     1.573
   slew, 10 to 90 % (V/us)               67.8      56.0      82.9
   offset, 3 sigma (mV)                  3.43      3.32      3.57
   input noise at 1 MHz (nV/rtHz)         9.5      10.8       8.0
   supply rejection at 1 MHz (dB)        57.8      54.4      60.3
   least saturation margin (V)          0.073     0.046     0.073
     at device                            MNT       MAT       MNT
   buffer margin at 0.2 V (deg)          86.0      90.2      79.7
   buffer margin at 0.8 V (deg)          80.0      83.4      75.3
   Rout at 0.2 V (Ohm)                   46.5      53.0      38.7
   Rout at 0.8 V (Ohm)                   63.2      71.9      53.4
   output current at 0.2 V (of 0.5 V)     0.867     0.885     0.883
   output current at 0.8 V (of 0.5 V)     0.661     0.659     0.666
   steered tail at 0.2 V (uA)            63.3      62.5      64.0

The model now predicts the whole op amp within the bounds of the comparison below at every corner (see Whole op amp against its benches). The sizing used to read the unit devices from the square law fitted at gm/Id 3 to 8, with lambda at 0.6 V, and to hold the switch idle at the quiescent point. That model put the gain 13 dB, the UGF 17 to 19 percent and the phase margin 17 to 20 deg above the schematic benches, the supply current 9 to 13 percent above and Rout 12 to 21 percent below them, and the buffer's margin 13 to 18 deg below the buffer bench's. The square law gave M9 a gm 1.55 times and MA3's diode a gm 1.56 times too high and their gds 2.3 times too low, in moderate inversion at L = 0.13 um; the gds at 0.6 V read M3, M4 and M6 2.4 times too low, where they sit at 0.38 V and 0.5 V; and the switch, idle in that model, takes 31 uA of the 67 uA NMOS tail at tt in ngspice (42 uA at ss_hot), because its source sits on the NMOS pair's tail node only 0.13 V above VSS. In the small-signal model, cgd between gate and drain (it was to ground), the tails as nodes and the input's drive through M2's gate capacitance moved the margins by 5 to 15 deg.

The design inputs that depend on the model were restated so that every cell stays as drawn. Rz is nulling / gm6 at tt, and gm6 from the sweep at M6's own VDS was 3.49 mS with 24 units, where the square law gave 4.11 mS, so the nulling factor became 2.31 where it was 2.70, for the same 662 Ohm segment; with the 28 units of M6 that the offset work chose later (see Offset, noise and supply rejection) gm6 is 3.65 mS and the factor 2.42. The lag networks follow MA3's gm (0.68 mS from the sweep, 1.05 mS from the square law), so lag = 4.23 and the lag pole 22.62 MHz give the same 455 Ohm segment and 48 capacitor units as lag = 2.925 and 30.23 MHz did. The rendered netlists of the passives are the same as before but for the target named in cap_lag's comment line. The model suggested no other bleed, Cc or tail, so those were left alone.

The least saturation margin belongs to MNT at tt and ff_cold and to MAT at ss_hot. MS2, which carries the switch's share of the NMOS tail into the PMOS tail's node at VDD minus 0.24 V (tt) and 0.21 V (ss_hot), held the least margin with 4 units: 11 mV at tt, and 74 mV into the triode region at ss_hot. With 16 units it keeps 124 mV, 64 mV and 174 mV at tt, ss_hot and ff_cold (see Complementary error amplifier, Saturation of the steering mirror), and ``test_every_device_is_saturated`` passes at the three corners.

Comparison with ngspice
-----------------------

Every sized device is run alone in ngspice at its hand VGS, VDS and VSB, and its current and gm are compared with the hand figures at the quiescent point; a device idle there would be run at its bias at the bottom edge. A small deck of both error pairs with ideal 90 uA and 80 uA tails, the fold, the diodes with ideal 20 uA bleeds and both lag networks, MN, MP and both output devices measures A G (the output current per volt at the input with OUT held at AC ground) and Rout (the output voltage for 1 A of AC into OUT, without load) at 1 MHz. The ratio of each device figure to its ngspice value, taken either way, must stay under 2, and that of each buffer figure under 1.5. A ratio of exactly 2 or 1.5 counts as a failure, so a doubled gm is caught. You can run the comparison with the following command.

.. code-block:: text

   python3 -m sg13blocks.analysis.versus

A run of that command gives these summary lines:

::

   tt: widest Id ratio 1.03 at MNT
   tt: widest gm ratio 0.92 at MA6
   tt: buffer ag hand 0.03172 ngspice 0.03026 ok
   tt: buffer rout hand 36.72 ngspice 31.81 ok
   ss_hot: widest Id ratio 1.02 at MNT
   ss_hot: widest gm ratio 0.91 at MA6
   ss_hot: buffer ag hand 0.02659 ngspice 0.02723 ok
   ss_hot: buffer rout hand 43.28 ngspice 35.29 ok
   ff_cold: widest Id ratio 1.04 at MA6
   ff_cold: widest gm ratio 0.95 at MA6
   ff_cold: buffer ag hand 0.03842 ngspice 0.0353 ok
   ff_cold: buffer rout hand 29.91 ngspice 27.39 ok
   0 figures off, where the ratio to ngspice must stay under 2 for a device and under 1.5 for the buffer

The device decks run each device at its hand VGS, VDS and VSB, and the widest ratio of current is now 1.04 (MA6 at ff_cold) and of gm 0.91 (MA6 at ss_hot). The buffer deck holds ideal tails and bleeds, so its Rout lies 9 to 23 percent under the whole model's, which holds them as devices; the whole op amp is compared with its benches below.

Whole op amp against its benches
--------------------------------

``make schematic-benches`` runs the loop, rout, supply, buffer, noise and PSRR benches on the schematic at tt, ss_hot and ff_cold in one ``signoff sim`` into build/schematic_benches, and ``make analysis`` compares the model of the op amp as built with them: the sizing with each passive as its cell draws it (whole rppd segments and whole cap_cmim units at the typical corner). The bound is 10 percent for the supply current, Rout and the UGF, 2 dB for the gain and 5 deg for both phase margins. ``make test`` makes the same run after ``signoff run``, and ``test_whole_op_amp_against_its_benches`` in ``tests/test_signoff_output.py`` fails when a figure lies past its bound. The hand model is compared with the schematic alone, so this run stays on the schematic once the op amp has a layout. ``make analysis`` writes the table below.

.. whole op amp begin (generated by python3 -m sg13blocks.analysis.versus --document, do not edit)

Hand figures of the op amp as built against the schematic benches of build/schematic_benches, in the checkout at commit cefedcd with uncommitted changes. A figure marked (off) lies past its bound.

tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Hand
     - ngspice
     - Hand / ngspice or hand - ngspice
     - Bound
   * - idd
     - mA
     - 1.541
     - 1.529
     - 1.008
     - within 10 %
   * - gain
     - dB
     - 52.38
     - 52.55
     - -0.17
     - within 2
   * - ugf
     - MHz
     - 90.95
     - 90.31
     - 1.007
     - within 10 %
   * - pm
     - deg
     - 79.77
     - 78.47
     - +1.31
     - within 5
   * - rout
     - Ohm
     - 36.79
     - 37.94
     - 0.970
     - within 10 %
   * - buffer_pm
     - deg
     - 69.74
     - 69.97
     - -0.23
     - within 5
   * - noise
     - nV/rtHz
     - 9.504
     - 10.13
     - 0.939
     - within 20 %
   * - psrr
     - dB
     - 57.8
     - 60.73
     - -2.93
     - within 6

ss_hot:

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Hand
     - ngspice
     - Hand / ngspice or hand - ngspice
     - Bound
   * - idd
     - mA
     - 1.484
     - 1.475
     - 1.007
     - within 10 %
   * - gain
     - dB
     - 51.43
     - 51.51
     - -0.09
     - within 2
   * - ugf
     - MHz
     - 69.34
     - 69.06
     - 1.004
     - within 10 %
   * - pm
     - deg
     - 80.85
     - 79.9
     - +0.95
     - within 5
   * - rout
     - Ohm
     - 43.25
     - 44.45
     - 0.973
     - within 10 %
   * - buffer_pm
     - deg
     - 74.64
     - 74.66
     - -0.03
     - within 5
   * - noise
     - nV/rtHz
     - 10.81
     - 11.64
     - 0.929
     - within 20 %
   * - psrr
     - dB
     - 54.36
     - 57.33
     - -2.97
     - within 6

ff_cold:

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Hand
     - ngspice
     - Hand / ngspice or hand - ngspice
     - Bound
   * - idd
     - mA
     - 1.573
     - 1.565
     - 1.005
     - within 10 %
   * - gain
     - dB
     - 53.51
     - 53.87
     - -0.35
     - within 2
   * - ugf
     - MHz
     - 126.3
     - 126.2
     - 1.001
     - within 10 %
   * - pm
     - deg
     - 78.45
     - 76.41
     - +2.04
     - within 5
   * - rout
     - Ohm
     - 29.95
     - 31.37
     - 0.955
     - within 10 %
   * - buffer_pm
     - deg
     - 64.23
     - 64.46
     - -0.22
     - within 5
   * - noise
     - nV/rtHz
     - 7.98
     - 8.385
     - 0.952
     - within 20 %
   * - psrr
     - dB
     - 60.26
     - 63.63
     - -3.37
     - within 6

.. whole op amp end

Every figure lies within its bound without a fitted factor, so no per-corner factor was fitted. Until the model held cdg, the phase margin read 2.5 to 5.0 deg high: the first-stage mirror's node and the first stage's output lagged by 2 to 7 deg more in ngspice than in the model from 100 to 400 MHz, and cdg of M4, M6 and the output devices, a feed-forward that lowers each stage's transconductance at high frequency, is that lag.

Schematic figures
-----------------

The op amp's binding figures are measured by three testbenches under benches/, which ``signoff run signoff/opamp.toml`` runs at every corner. Until the layout exists, signoff runs them on the schematic build/netlist/opamp.spice, as the items gain/schematic to idd/schematic. Every bench feeds the op amp from 1.2 V, biases INP at VCM = 0.5 V, sinks IBIAS from VDD so that the reference counts in the supply current, ties SENSE to OUT and loads OUT with 2 kOhm || 2 pF returned to a VCM source of its own.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Prints
   * - loop.sp
     - unity-gain follower with a Tian probe between OUT and INN (a 0 V source and a current injection, one AC run each, 1 Hz to 30 GHz)
     - gain_db at 1 Hz, ugf_mhz, pm_deg, and from its post-processing gm_db and peak_db
   * - rout.sp
     - outer loop closed at DC only (1 GH from OUT to INN, 1 F from INN to ground), 1 A of AC into OUT, the load removed from the admittance
     - rout_ohm, the magnitude of the output impedance at 1 MHz
   * - supply.sp
     - operating point of the follower
     - idd_ma, the current from the VDD source

The phase of the loop gain is unwrapped and referred to 0 deg at 1 Hz, and the phase margin is 180 deg plus the phase where the gain first falls through 0 dB. An unstable loop therefore prints a negative margin. The loop bench stops with an error when the phase at 1 Hz is 90 deg or more from 0 (the feedback is not negative) or when the gain does not cross 0 dB between 1 Hz and 30 GHz, so that no made-up figure is printed.

The loop bench also writes the loop gain T to loop.txt, and ``python3 -m sg13blocks.post loop`` prints two more figures from it. The gain margin gm_db is the least of -|T| in dB over every frequency at which Im T changes sign while Re T is negative, which finds the crossings of -180 deg, -540 deg and so on without unwrapping the phase. Between two points of the sweep the crossing is found on cubics of the gain in dB and of the phase through the four nearest points, because a straight chord between the points reads |T| low where the phase moves fast. Without such a crossing below 30 GHz the post prints -|T| at 30 GHz as gm_db, which is a lower bound, and a line starting with "note:" that says so. The peaking peak_db is the largest |T/(1 + T)| in dB from 1 MHz to 10 GHz.

The tests in ``tests/test_benches.py`` run the benches outside signoff with ``sg13blocks.benches``, which adds the corner's model lines and every cell netlist under build/netlist. They check the probe against ideal loops of known gain, one of them unstable, and compare the loop bench with the open-loop response of the same schematic at tt. The gain margin is checked on ideal loops of known shape: three equal poles (20 log(8/A) within 0.05 dB), two poles (the bound at 30 GHz and its note), the unstable loop (a negative margin), a pure delay behind one pole that crosses -180 deg and then -540 deg, the same with a resonance that makes the -540 deg crossing the least, and a notch whose phase steps by more than 150 deg between two points of the sweep. The peaking of three equal poles agrees with a closed-loop AC run of the same loop within 0.2 dB. On the schematic at tt, the gain margin and the peaking agree with the open-loop response driven at INN (tests/cases/inn_open_loop.sp) within 0.5 dB and 0.2 dB. That deck drives INN, because above the UGF the path from INP differs and gives a gain margin 0.8 dB lower.

You can write the table below from the values that the last signoff run left in build/signoff/opamp/spec/values.csv with the following command.

.. code-block:: text

   python3 -m sg13blocks.analysis.schematic_table

The table gives the design target and the specification's limit of every figure. The command stops with an error, and leaves the document as it was, when the values file is missing, holds a value that is not a number, or lacks a figure at one of the three corners.

.. schematic figures begin (generated by python3 -m sg13blocks.analysis.schematic_table, do not edit)

Generated from the signoff run values in build/signoff/opamp/spec/values.csv, in the checkout at commit cefedcd.
A figure marked (miss) misses its design target.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Target
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Gain
     - dB
     - at least 50
     - at least 45
     - 52.5
     - 51.5
     - 53.9
   * - UGF
     - MHz
     - at least 66
     - at least 60
     - 90.3
     - 69.1
     - 126.2
   * - Phase margin
     - deg
     - at least 60
     - at least 55
     - 78.5
     - 79.9
     - 76.4
   * - Rout at 1 MHz
     - Ohm
     - at most 45
     - at most 50
     - 37.9
     - 44.4
     - 31.4
   * - Supply current
     - mA
     - at most 1.85
     - at most 2
     - 1.529
     - 1.475
     - 1.565

.. schematic figures end

All five figures meet their design targets at the three corners. The supply current peaks where the process is fast, the temperature hot and the supply high, which none of the three corners combines. A run of the supply bench there on the design of commit 404cc39 gives 1.799 mA against the target of 1.90 mA, and the loop bench gives a UGF of 83.7 MHz and a phase margin of 66.5 deg (1.796 mA, 87.2 MHz and 62.6 deg at commit 5eaa7bf):

.. code-block:: text

   signoff sim signoff/opamp.toml supply --corner ff_cold --schematic --at temp=85 --at vdd=1.26
   signoff sim signoff/opamp.toml loop --corner ff_cold --schematic --at temp=85 --at vdd=1.26

With the complementary error amplifier the supply current there is 1.947 mA (see Complementary error amplifier, Runs outside CI).

Supply budget
-------------

A schematic simulation of the earlier sizing drew 2.095 mA at tt, 1.975 mA at ss_hot and 2.225 mA at ff_cold (architecture, section Supply budget), because every mirror copy ran at a VDS unlike its diode's. The design was changed at that cause, through the sizing inputs:

- A cascode in the bias branch holds MB2 at MB1's VDS. MC1 is a diode stacked on MB1, so IBIAS sits two gate-source voltages above VSS, and MC2 on MB2 has the same gate.
- The output current is about 1.0 mA. A bleed beside each error-amplifier diode keeps A G up, because it is gm of the pair times the output copy's ratio to its diode's current. The bleeds were 40 uA with a copy of 1:17, and are 30 uA with a copy of 1:15 since the section Output edges.
- The diodes are 8 units, so their VGS (0.54 V at tt) lies near M9's VDS of 0.5 V. The PMOS output pair is at L = 0.2 um, where lambda is half that at 0.13 um, because M8 sits at a VSD of 0.70 V against 0.51 V for MP.
- The lag networks were 618 Ohm in series with 2.51 pF on each diode node (a drop of 2.47 from a pole at 41.5 MHz). Since the section Output edges they are 1233 Ohm in series with 1.90 pF (a drop of 1.7 from the same pole), and the buffer bench measures the buffer's local margin.
- Rz is one 2 um wide rppd segment of 1198 Ohm, 2.1 times 1/gm6 at tt. The sizing stops unless Rz, with rppd at bcs, stays above 1/gm6 at the corner where gm6 is least (ss_hot). The first-stage tail (120 uA) and Cc (1.7 pF) were traded at a near-fixed UGF.

Each attempt below was run with ``signoff sim`` on the schematic in a copy of commit 5eaa7bf with the named inputs changed. The first two keep every other input of the committed design.

.. list-table::
   :header-rows: 1

   * - Attempt
     - UGF tt / ss_hot / ff_cold (MHz)
     - Phase margin tt / ss_hot / ff_cold (deg)
     - idd tt / ss_hot / ff_cold (mA)
   * - 140 uA tail (M5 28, M3 and M4 14), Cc 1.8 pF
     - 110.3 / 79.2 / 179.0
     - 72.7 / 76.2 / 61.2
     - 1.532 / 1.486 / 1.566
   * - 140 uA tail, Cc 2.0 pF
     - 102.2 / 73.3 / 167.7
     - 76.9 / 79.6 / 66.9
     - 1.532 / 1.486 / 1.566
   * - 6-unit diodes at 1:18, lag 2.7 with its pole at 38 MHz
     - 96.6 / 71.1 / 149.1
     - 75.5 / 77.4 / 69.7
     - 1.528 / 1.483 / 1.563
   * - committed: 120 uA tail (M5 24, M3 and M4 12), Cc 1.7 pF
     - 96.5 / 71.0 / 148.6
     - 74.5 / 76.7 / 68.3
     - 1.513 / 1.467 / 1.547

The 140 uA tail left only 1.2 deg of room at ff_cold with Cc at 1.8 pF. It also put 14 units in M3 and M4, seven two-finger units each, which the mirror generator can't place common-centroid in one row. The 6-unit diodes of the third attempt give MA4 and MN three units each, with the same fault in ``mirror_copy``. The committed design keeps every branch at an even number of units, so every mirror is common-centroid, and it keeps at least 8 deg of phase margin and 7 percent of UGF above the targets.

Between 1.2 V and 1.26 V the PMOS copies gain current through their VSD, and the bleed, which is fixed, leaves the diodes to take all of the rise of the error pair's tail, which the output devices copy 17 times. The supply current therefore rose from 1.547 mA at ff_cold to 1.796 mA at ff, 85 C, 1.26 V. With the design of the section Output edges it rises from 1.593 mA to 1.823 mA.

Rz was chosen by the same kind of run, in a copy of commit 55bf80f (whose design inputs are those of 5eaa7bf) with only the nulling factor and the segment length of ``res_rz`` changed:

.. list-table::
   :header-rows: 1

   * - Rz (Ohm)
     - UGF tt / ss_hot / ff_cold (MHz)
     - Phase margin tt / ss_hot / ff_cold (deg)
   * - 784, the zero on the hand model's second pole
     - 84.3 / 64.6 / 118.4
     - 59.2 / 60.5 / 56.5
   * - 1069
     - 90.6 / 67.8 / 133.7
     - 70.4 / 72.0 / 66.4
   * - 1198, committed
     - 96.5 / 71.0 / 148.6
     - 74.5 / 76.7 / 68.3
   * - 1392
     - 112.5 / 79.1 / 192.4
     - 78.2 / 82.6 / 62.6

The hand model puts the second pole, gm6 over the capacitance of both stage outputs with the error pair's gate, at 367 MHz to 520 MHz, and the zero of the committed Rz at 136 MHz to 169 MHz. A zero on that pole misses the margin target at tt and ff_cold and the UGF target at ss_hot, so the zero is kept well below the hand model's second pole. With 1392 Ohm the zero lifts the loop gain near the crossing at ff_cold, the UGF rises to 192 MHz and the margin falls. The comparison of the hand model with the whole op amp per corner was then an open item; it is made in the section Whole op amp against its benches.

Output edges
------------

The loop bench probes the outer loop at the 0.5 V quiescent point, where the buffer's own loop stays closed inside the cell. Three more views of the loops are therefore run on the schematic at every corner:

- ringdown.sp steps 50 uA into OUT of the follower and reads how the output rings down after each edge.
- buffer.sp breaks the buffer's local loop between OUT and SENSE with a Tian probe, closes the outer loop at DC only, and sweeps the follower from 0.1 V to 0.9 V for its window.
- loop.sp and ringdown.sp run again with the follower held at 0.2 V and at 0.8 V, as the rows pm_low, pm_high, ring_low and ring_high.

The ring-down figures are magnitudes, because after the step the outer loop holds OUT within a few uV and the residual can take either sign. A ring-down ratio of 0.5 corresponds to a damping of about 0.2 and would pass a loop of about 25 deg, so the buffer's margin and the follower's margins at the edges are rows of their own.

The post-processing is checked against hand calculations in ``tests/test_benches.py``. A parallel RLC in place of the op amp gives the ring-down ratio within 2 percent and the residual within 5 percent of the closed form, an ideal buffer clipped at 0.15 V and 0.85 V gives the margin, the closed-loop bandwidth and both window edges of its analytic loop, and on the schematic at tt the buffer bench's margin lies within 1 deg of the open-loop response of the buffer with its feedback broken at DC only.

Figures of the committed design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the ``signoff run`` in ``make test`` on the design of the commit that introduced these benches. The residuals at the edges are not rows, and were read from the post-processing logs of the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss_hot
     - ff_cold
   * - Ring-down ratio at 0.5 V
     - at most 0.5
     - 0.248
     - 0.122
     - 0.439
   * - Ring-down residual at 0.5 V (uV)
     - at most 50
     - 12.1
     - 24.3
     - 13.4
   * - Buffer margin (deg)
     - at least 50
     - 54.6
     - 55.9
     - 51.8
   * - Follower window (V)
     - 0.2 to 0.8
     - 0.157 to 0.846
     - 0.162 to 0.823
     - 0.148 to 0.858
   * - Phase margin at 0.2 V (deg)
     - at least 60
     - 82.5
     - 82.8
     - 80.5
   * - Phase margin at 0.8 V (deg)
     - at least 60
     - 74.3
     - 88.7
     - 75.7
   * - Ring-down ratio at 0.2 V
     - at most 0.5
     - 0.005
     - 0.000
     - 0.181
   * - Ring-down ratio at 0.8 V
     - at most 0.5
     - 0.326
     - 0.484
     - 0.344
   * - Ring-down residual at 0.2 V (uV)
     - at most 50
     - 18.8
     - 42.1
     - 12.1
   * - Ring-down residual at 0.8 V (uV)
     - at most 50
     - 195 (miss)
     - 10811 (miss)
     - 29.9

Every binding row and design target at 0.5 V holds with this design. The least room is in the UGF at ss_hot (68.6 MHz against 66 MHz), the buffer margin at ff_cold (51.8 deg against 50 deg) and the ring-down ratio at 0.8 V at ss_hot (0.484 against 0.5). The supply current at ff, 85 C, 1.26 V with bcs passives is 1.799 mA against 1.90 mA.

The top edge is limited by the two PMOS pairs. With OUT at 0.8 V, the error pair's tail and the first stage's tail sit within 0.04 V of VDD at tt, so both leave saturation. The error pair's current falls, its diodes lose that current to the fixed bleeds, and the output devices copy what is left. In the attempt run of the committed currents (see Attempts) the buffer's margin at 0.8 V falls to 51.9 deg at tt and 41.1 deg at ss_hot, and the follower's UGF at tt to 37 MHz. At ss_hot the window ends at 0.823 V and the follower's UGF at 0.8 V is 7.4 MHz, so OUT has not settled 10 ns before the end of either edge's window and the residual reaches 10.8 mV. The complementary error amplifier of the plan is the designated fix of the top edge, and the residual stays in signoff/pending as release1:target:residual_high until it lands.

A run of the loop and buffer benches at ff, 85 C, 1.26 V with bcs passives, outside CI, finds the bottom edge at its limit. The window starts at 0.196 V and the loop at 0.2 V no longer crosses 0 dB (its gain at 1 Hz is -8.1 dB). The design of commit 78fa288 was already close to that there, with a window from 0.186 V and a loop gain of 10.9 dB at 0.2 V. That crossing is listed in signoff/pending as release1:crossing:pm_low. The error pair leaves saturation at the bottom when its drains sit at the diodes' VGS, and the plan's fix is the error pair's bulk on VDD.

Attempts
~~~~~~~~

The design of the previous section missed the ring-down ratio at 0.5 V at ff_cold (0.53) and every ring-down target at 0.8 V. Its outer loop at ff_cold had a gain margin of 5.3 dB, and the buffer's closed-loop bandwidth was only 3.8 times the op amp's UGF. Each attempt below was run on the schematic built from designs/opamp.toml with the named inputs changed, in a copy of commit 78fa288 with this issue's benches, through ``sg13blocks.benches`` and ``sg13blocks.post`` outside signoff. Its decks hold the circuits of loop.sp, ringdown.sp and buffer.sp.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Ring-down at 0.5 V
     - Ring-down at 0.8 V
     - Residual at 0.8 V (uV)
     - Buffer margin (deg)
     - idd (mA)
     - Rout (Ohm)
   * - lag 2.47, 40 uA bleeds, output 136 units (commit 78fa288)
     - 0.36 / 0.24 / 0.53
     - 1.40 / no crossing / 0.70
     - 11912 / no crossing / 843
     - 64.6 / 66.2 / 61.8
     - 1.513 / 1.467 / 1.547
     - 31.5 / 35.8 / 26.8
   * - lag 1.7
     - 0.29 / 0.17 / 0.48
     - 0.63 / no crossing / 0.54
     - 2899 / no crossing / 55
     - 55.8 / 56.9 / 53.2
     - 1.513 / 1.467 / 1.547
     - 31.5 / 35.8 / 26.8
   * - lag 1.7, error pair at gm/Id 24 (56 fingers), MAT 48
     - 0.41 / 0.26 / 0.62
     - 0.27 / 0.47 / 0.38
     - 98 / 1250 / 14
     - 45.2 / 46.6 / 42.2
     - 1.880 / 1.823 / 1.925
     - 25.6 / 29.0 / 21.6
   * - lag 1.7, 30 uA bleeds (MBL3 and MBL4 6)
     - 0.24 / 0.12 / 0.42
     - 0.31 / 0.56 / 0.33
     - 150 / 13840 / 24
     - 56.3 / 57.5 / 53.6
     - 1.693 / 1.640 / 1.733
     - 31.3 / 35.5 / 26.6
   * - both of the last two, output 120 units
     - 0.37 / 0.23 / 0.59
     - 0.14 / 0.22 / 0.28
     - 100 / 323 / 18
     - 44.4 / 46.1 / 41.3
     - 1.885 / 1.830 / 1.932
     - 28.8 / 32.6 / 24.3
   * - lag 1.7, 30 uA bleeds, output 120 units
     - 0.24 / 0.11 / 0.43
     - 0.30 / 0.51 / 0.33
     - 194 / 11749 / 30
     - 54.7 / 56.0 / 52.0
     - 1.556 / 1.509 / 1.593
     - 35.5 / 40.2 / 30.1
   * - committed: the last, with MB1 and MB2 8, MBL3 and MBL4 12 (signoff run)
     - 0.25 / 0.12 / 0.44
     - 0.33 / 0.48 / 0.34
     - 195 / 10811 / 30
     - 54.6 / 55.9 / 51.8
     - 1.533 / 1.485 / 1.570
     - 35.6 / 40.4 / 30.2

Each cell gives tt / ss_hot / ff_cold. A smaller lag raises the buffer's bandwidth and with it the outer loop's gain margin, at the cost of the buffer's own margin. Smaller bleeds keep the diodes' current as the error pair loses its tail near the top edge, and the output copy of 120 units holds the supply current. A wider error pair on a larger tail reaches 0.8 V at every corner, but its gate and drain capacitance take the buffer's margin below 50 deg, the ring-down at 0.5 V at ff_cold rises to 0.59, and the supply current passes its target. That pair also leaves saturation earlier at the bottom, where its residual at 0.2 V grows to 416 uV at ss_hot.

The attempts draw their 30 uA bleeds as 6 units beside a 4-unit MB1. Three two-finger units can't share the centroid of the other branches in one row, so the committed design doubles MB1, MB2 and both bleeds to 8, 8, 12 and 12 units at the same nominal currents. The bias diode then runs at half the current density and a VGS of 0.365 V in place of 0.405 V at tt, which moved the ring-down at 0.8 V at ss_hot from 0.51 to 0.48 and the residual at 0.2 V there from 57.7 uV to 42.1 uV. No attempt with the single PMOS error pair met the residual at 0.8 V together with the buffer's margin, so that target stays in signoff/pending with its figures.

Complementary error amplifier
-----------------------------

A single PMOS error pair can't hold the follower from 0.15 V to 0.85 V, because its input device leaves saturation at the bottom and its tail at the top. The buffer's error amplifier is therefore complementary, with a tail switch that keeps the buffer's current across the range.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
   * - MA1, MA2
     - PMOS error pair on a 90 uA tail (MAT), its n-well on VDD so that the body effect keeps MA1 saturated at a low OUT
   * - MA5, MA6
     - NMOS error pair on an 80 uA tail (MNT), which carries the top of the range
   * - MTB, MTD, MNT
     - PMOS copy of MB3 into the NMOS diode MTD, and the NMOS tail that copies it
   * - MA7, MA8
     - PMOS fold that carries MA6's current into MA3's node, so that both pairs drive M9 in phase
   * - MRB, MR
     - PMOS copy of MB3 into the small reference diode MR (L = 2 um)
   * - MSW
     - tail switch, its gate on MR and its source on the NMOS tail's drain
   * - MS1, MS2
     - 1:1 PMOS mirror that steers the switch's current into the PMOS tail

MA5 pulls on MP, the diode of the PMOS output device, and MA6 reaches MA3's node through the fold. The lag network of the M8 side therefore sits on MP's node, with its capacitor to VDD, so that MA5's path is lagged like the rest of the local loop. With 30 uA bleeds, MA3 carries 45 + 40 - 30 = 55 uA and MP carries 15 + 40 = 55 uA, and M9 and M8 copy them 148/8 times. These are the currents after the gain-margin and slew changes (see Gain margin and Slew and distortion). The complementary amplifier was first built with 20 uA bleeds, 65 uA in each diode and 136-unit output devices.

Near the bottom of the range the NMOS pair turns off and its tail's drain falls until MSW, whose gate sits one diode voltage of MR above VSS, conducts. The switch then carries the NMOS tail, and MS1/MS2 add it to the PMOS tail. Each side of the PMOS pair gains half of that current, which is what the NMOS side lost, so MA3's node and, through MA4 and MN at 1:1, MP's node keep their current. At the top of the range the PMOS tail runs out of headroom and the NMOS pair carries the buffer alone. No switch covers that edge, so the output devices lose part of their current there.

The sizing predicts the buffer at the quiescent point with both pairs, and near each edge with one pair: the PMOS pair on both tails at 0.2 V, and the NMOS pair alone at 0.8 V. That edge model keeps the first stage and the bias at their quiescent voltages. It takes the PMOS pair as fully off at 0.8 V, so it is pessimistic there (about half of the quiescent output current, against 0.80 to 0.93 of it in the schematic).

Tail switch
~~~~~~~~~~~

``python3 -m sg13blocks.analysis.tail_switch`` (``make tail-switch``) runs the follower with the full load at 0.2 V, 0.5 V and 0.8 V at tt, ss_hot and ff_cold. It sums the drain currents of the fingers of M8, M9 and MS2, which it finds in the cell netlists, and fails when the output devices' summed current at an edge differs from its value at 0.5 V by more than 30 percent. It also compares the steered current at 0.2 V with the hand model's copy of the NMOS tail, within a factor of 1.5. ``tests/test_tail_switch.py`` runs the same check in pytest. A run on the committed design gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - M8 + M9 at 0.2 V, of 0.5 V
     - M8 + M9 at 0.8 V, of 0.5 V
     - Steered at 0.2 V, ngspice (uA)
     - Steered at 0.2 V, hand (uA)
   * - tt
     - 0.840
     - 0.863
     - 62.4
     - 63.3
   * - ss_hot
     - 0.861
     - 0.830
     - 62.3
     - 62.5
   * - ff_cold
     - 0.846
     - 0.884
     - 62.4
     - 64.0

At 0.2 V the switch holds the tail's drain near 50 mV, where MNT is in triode and carries about a fifth less than its saturated copy of 80 uA. The hand model copies MNT at that VDS, so the two columns agree within 3 percent. At 0.5 V the switch already carries 19 uA (ff_cold) to 42 uA (ss_hot) of the NMOS tail, which moves that share of gm from the NMOS pair to the PMOS pair and leaves the diode currents as they are.

Figures at commit 077545c
~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from a ``signoff run signoff/opamp.toml`` of the design at commit 077545c, on the schematic, before the gain-margin change. The residuals at the edges are not rows, and were read from the post-processing logs of the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss_hot
     - ff_cold
   * - Gain (dB)
     - at least 50
     - 53.7
     - 52.7
     - 55.1
   * - UGF (MHz)
     - at least 66
     - 89.5
     - 67.9
     - 127.7
   * - Phase margin (deg)
     - at least 60
     - 74.1
     - 75.9
     - 71.3
   * - Rout at 1 MHz (Ohm)
     - at most 45
     - 35.6
     - 41.2
     - 29.4
   * - Supply current (mA)
     - at most 1.85
     - 1.629
     - 1.572
     - 1.670
   * - Buffer margin (deg)
     - at least 50
     - 62.7
     - 66.9
     - 57.6
   * - Follower window (V)
     - 0.15 to 0.85
     - 0.107 to 0.9
     - 0.128 to 0.9
     - 0.100 to 0.9
   * - Ring-down ratio at 0.5 V
     - at most 0.3
     - 0.297
     - 0.192
     - 0.452 (miss)
   * - Ring-down residual at 0.5 V (uV)
     - at most 50
     - 11.6
     - 36.2
     - 11.5
   * - Phase margin at 0.2 V (deg)
     - at least 60
     - 69.8
     - 72.5
     - 66.0
   * - Phase margin at 0.8 V (deg)
     - at least 60
     - 75.3
     - 74.9
     - 74.9
   * - Ring-down ratio at 0.2 V
     - at most 0.3
     - 0.226
     - 0.155
     - 0.354 (miss)
   * - Ring-down ratio at 0.8 V
     - at most 0.3
     - 0.152
     - 0.164
     - 0.244
   * - Ring-down residual at 0.2 V (uV)
     - at most 50
     - 18.3
     - 83.4 (miss)
     - 11.6
   * - Ring-down residual at 0.8 V (uV)
     - at most 50
     - 90.3 (miss)
     - 263.3 (miss)
     - 11.7

The window reaches the end of the buffer bench's sweep (0.9 V) at every corner. The residual at 0.8 V is no longer set by the buffer. With the follower at 0.8 V the first stage's PMOS input pair runs out of headroom, its UGF falls to 42 MHz at tt and 32 MHz at ss_hot (the loop runs of the same signoff run), and OUT has not settled 10 ns before the end of each edge's window. The residual at 0.2 V at ss_hot comes from the lag networks, whose time constant (450 Ohm and 1/gm of the diode in series with 4.4 pF at wcs, about 6 ns) the outer loop corrects slowly at ss_hot's UGF.

Runs outside CI
~~~~~~~~~~~~~~~

``make schematic-crossings`` runs the loop and supply benches on the schematic at the crossings that the design targets name, through signoff/crossings.toml, which adds those corners to signoff/opamp.toml. Its run on the design at commit 077545c gives:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Figure
     - Target
     - 0.2 V
     - 0.5 V
     - 0.8 V
   * - ss, 85 C, 1.2 V, bcs passives
     - phase margin (deg), UGF (MHz)
     - at least 62
     - 61.7 (miss), 67.0
     - 63.7, 82.8
     - 68.7, 38.8
   * - ff, -40 C, 1.2 V, wcs passives
     - phase margin (deg), UGF (MHz)
     - none yet
     - 80.6, 95.2
     - 86.0, 110.3
     - 83.3, 55.5
   * - ss, -40 C, 1.14 V, wcs passives
     - phase margin (deg), UGF (MHz)
     - at least 55
     - 77.9, 92.0
     - not run
     - 81.9, 1.1 (miss)
   * - ff, 85 C, 1.26 V, bcs passives
     - phase margin (deg), UGF (MHz)
     - at least 55
     - 64.2, 67.4
     - not run
     - not run
   * - ff, 85 C, 1.26 V, bcs passives
     - supply current (mA)
     - at most 1.90
     - not run
     - 1.947 (miss)
     - not run

At ss, -40 C, 1.14 V with the follower at 0.8 V the first stage's input pair has no headroom left, so the loop's UGF falls to 1.1 MHz. Its margin reads high only because the loop has collapsed, so that point is a miss, and 0.8 V lies above the input common-mode range there. The loop at 0.2 V at ff, 85 C, 1.26 V, which never crossed 0 dB with the single PMOS error pair, now crosses at 67.4 MHz with 64.2 deg. The supply current there is 1.947 mA, 47 uA over its target and inside the specification's 2 mA.

Attempts
~~~~~~~~

The attempts below were run in two ways. The first five used a flat netlist of the same kit devices and passives outside the project, without the cells' dummy fingers, through the project's bench decks and post-processing. The last four were built from designs/opamp.toml with the named inputs changed, in copies of this commit's tree, and run through ``sg13blocks.benches``. Each cell gives tt / ss_hot / ff_cold.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Ring-down at 0.5 V
     - Residual at 0.5 V (uV)
     - Other figures
   * - NMOS tail copied from MB1, 110 uA PMOS tail, lag 650 Ohm with 3.9 pF, Rz 1198 Ohm
     - 0.389 / 0.252 / 0.615
     - 103 / 63 / 753
     - phase margin at ff_cold 63.9 deg with a gain margin of 1.6 dB; output current at 0.8 V at ss_hot 0.66 of 0.5 V
   * - the same with Rz 500 Ohm and lag 300 Ohm with 5 pF
     - 0.347 / 0.281 / 0.457
     - 12 / 12 / 12
     - UGF 64 MHz at ss_hot; phase margin at ss, 85 C, bcs 55.6 deg
   * - NMOS tail from its own diode, switch reference MR, 90 uA PMOS and 80 uA NMOS tails
     - not run
     - not run
     - output current at 0.8 V 0.86 / 0.79 / 0.90 of 0.5 V; Rout 38.3 / 44.5 / 31.7 Ohm
   * - the same with Rz 680 Ohm, Cc 1.65 pF, lag 450 Ohm with 5 pF and 15 uA bleeds
     - 0.198 / 0.104 / 0.351
     - 16 / 71 / 12
     - 1.935 mA at ff, 85 C, 1.26 V; phase margin at ss, 85 C, bcs 64.9 deg
   * - 20 uA bleeds, lag 300 to 380 Ohm with 3.9 pF to 4.5 pF
     - 0.34 to 0.43 / 0.24 to 0.33 / 0.49 to 0.58
     - 12 / 18 to 26 / 12 to 14
     - 1.607 mA at ff_cold; Rout 44.6 Ohm at ss_hot
   * - design inputs, 20 uA bleeds, M8 and M9 136 units, lag 450 Ohm with 5 pF
     - ss_hot 0.145, ff_cold 0.394
     - ss_hot 67
     - Rout 41.2 Ohm at ss_hot
   * - the same, lag 380 Ohm with 4.3 pF
     - ss_hot 0.234, ff_cold 0.481
     - ss_hot 28.5
     - residual at 0.2 V at ss_hot 64 uV
   * - the same, lag 350 Ohm with 3.6 pF
     - ss_hot 0.299, ff_cold 0.556
     - ss_hot 17.0
     - fails the ring-down row at ff_cold
   * - commit 077545c: the same, lag 450 Ohm with 4.0 pF
     - ss_hot 0.192, ff_cold 0.452
     - ss_hot 36.2
     - residual at 0.2 V at ss_hot 83 uV

A larger lag capacitor damps the ring-down at ff_cold but lengthens the lag's time constant, which raises the residual at ss_hot. No attempt met the ring-down ratio of 0.3 at ff_cold together with the residual of 50 uV at ss_hot, so the ratio at ff_cold stays in signoff/pending with these figures. The ring-down at ff_cold follows the loop's gain margin there (7.6 dB in the fourth attempt), which the gain-margin work takes up next.

Saturation of the steering mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MS2's drain sits on the PMOS tail's node, one VSG of MA1 above OUT, so at the quiescent point its VSD is only VDD minus VCM minus that VSG. At 0.5 V the switch already takes part of the NMOS tail, and MS2 passes that share into the node. With 4 units of 2/0.5 um in each of MS1 and MS2 (commit 042e0f3), an operating point of the follower at ss_hot gave MS2 a VSD of 0.218 V against a VDSAT of 0.261 V, 43 mV into the triode region, with the node at 0.982 V and MS2 passing 37.5 uA against MS1's 42.1 uA. The hand model put it 74 mV into the triode region.

The switch sets the mirror's current, so more units at the same current lower VDSAT. The pfold group's finger width and length also size the fold MA7/MA8, so only the unit counts of MS1 and MS2 were changed, and they must stay equal. The operating points below come from a deck of the supply bench's circuit, written outside the project, that prints @n.xop.xsteer.*.nsg13_lv_pmos[vds], [vdss] and [ids] for one finger of each branch (the current scaled by the finger count), with the mirror_steer netlist built for each count and every other cell of commit 042e0f3. The margin is VSD minus VDSAT with the follower at 0.5 V at ss_hot, and the hand model's margin is in parentheses.

.. list-table::
   :header-rows: 1

   * - Units of MS1 and MS2
     - 4
     - 6
     - 8
     - 12
     - 16
     - 24
   * - Margin of MS2 at ss_hot (mV)
     - -43 (-74)
     - -13 (-29)
     - +5 (0)
     - +26 (+39)
     - +38 (+64)
     - +52 (+95)

Beyond 16 units MS2 nears weak inversion and its VDSAT falls slowly, so the one recorded attempt has 16 units (commit ea3291c). MS1's VSG falls with the count (0.645 V to 0.495 V at ss_hot), which lifts the switch's drain from 0.555 V to 0.705 V, so MSW takes a little more of the NMOS tail at the quiescent point (44.3 uA in MS1 against 42.1 uA). The PMOS pair gains that share, and in the hand model MA3 carries 46.5 uA in place of 45.4 uA at tt and its gm rises by 2 percent. The lag networks are sized from that gm, so lag and lag_pole were restated (4.1674 and 22.96 MHz, from 4.23 and 22.62 MHz) to keep res_lag at 455 Ohm and cap_lag at 48 units. Commit ea3291c holds lag = 4.167, and the commit after it sets 4.1674 so that the sizing's own target reads 455 Ohm; the netlists of the two commits are the same byte for byte. Every cell netlist but mirror_steer is the same as at commit 042e0f3, and mirror_steer grows from 158.7 um2 to 385.4 um2.

.. list-table::
   :header-rows: 1

   * - Corner, follower at 0.5 V
     - 4 units: VSD, VDSAT (V), margin (mV), MS2 and MS1 (uA)
     - 16 units
   * - tt
     - 0.246, 0.209, +37, 28.8 and 30.9
     - 0.245, 0.146, +99, 31.0 and 32.5
   * - ss_hot
     - 0.218, 0.261, -43, 37.5 and 42.1
     - 0.216, 0.178, +38, 41.6 and 44.3
   * - ff_cold
     - 0.265, 0.152, +113, 18.0 and 19.1
     - 0.265, 0.110, +155, 19.2 and 19.9
   * - tt, 1.14 V
     - 0.194, 0.208, -14, 27.3 and 30.3
     - 0.193, 0.145, +48, 29.9 and 32.0
   * - ss, 85 C, 1.14 V, wcs passives
     - 0.167, 0.259, -92, 33.7 and 41.3
     - 0.165, 0.177, -13, 39.6 and 43.5
   * - ss, -40 C, 1.14 V, wcs passives
     - 0.095, 0.202, -108, 28.1 and 43.3
     - 0.092, 0.130, -38, 35.5 and 44.7
   * - ff, 85 C, 1.26 V, bcs passives
     - 0.403, 0.202, +201, 19.0 and 19.2
     - 0.402, 0.154, +248, 20.5 and 20.3

The hand model gives MS2 124 mV, 64 mV and 174 mV at tt, ss_hot and ff_cold (11 mV, -74 mV and 90 mV with 4 units). With the follower at 0.2 V MS2 keeps at least 203 mV at every corner above (113 mV with 4 units), and at 0.8 V it is idle (under 0.5 uA). At ss with 1.14 V the node leaves MS2 0.09 V to 0.17 V, and no mirror size covers that. MS2 still runs in the triode region there, though closer to saturation than before, and Rout at those corners falls (table below).

The attempt was run with ``signoff run signoff/opamp.toml --only spec -j 2``, with the commands of ``make schematic-crossings`` each given ``-j 2``, and with ``signoff sim signoff/crossings.toml rout --schematic --corner ss_cold_low -j 2`` and ``signoff sim signoff/opamp.toml rout --schematic --corner ss_hot,tt --at vdd=1.14 -j 2``. The same commands were run on commit 042e0f3 for the first column. Each cell gives tt / ss_hot / ff_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - Commit 042e0f3, 4 units
     - Commit ea3291c, 16 units
   * - Gain (dB)
     - at least 50
     - 52.5 / 51.5 / 53.9
     - 52.5 / 51.5 / 53.9
   * - UGF (MHz)
     - at least 66
     - 90.4 / 69.1 / 126.6
     - 90.4 / 69.1 / 126.3
   * - Phase margin (deg)
     - at least 60
     - 78.4 / 79.7 / 76.4
     - 78.4 / 79.9 / 76.3
   * - Rout at 1 MHz (Ohm)
     - at most 45
     - 37.9 / 44.7 / 31.4
     - 37.9 / 44.4 / 31.4
   * - Supply current (mA)
     - at most 1.85
     - 1.520 / 1.450 / 1.561
     - 1.529 / 1.475 / 1.565
   * - Buffer margin (deg)
     - at least 50
     - 69.9 / 74.3 / 64.6
     - 70.1 / 74.8 / 64.6
   * - Ring-down ratio at 0.2, 0.5 and 0.8 V
     - at most 0.3
     - 0.197, 0.194, 0.179 / 0.156, 0.143, 0.148 / 0.266, 0.298, 0.230
     - 0.189, 0.191, 0.179 / 0.150, 0.138, 0.148 / 0.256, 0.293, 0.229
   * - Ring-down residual at 0.2, 0.5 and 0.8 V (uV)
     - at most 50
     - 21.8, 12.1, 140.1 / 84.8, 41.6, 474.3 / 12.1, 12.1, 12.5
     - 21.7, 12.1, 140.2 / 83.9, 40.6, 472.8 / 12.1, 12.1, 12.5
   * - Phase margin at 0.2 and 0.8 V (deg)
     - at least 60
     - 73.7, 72.3 / 76.0, 73.3 / 70.5, 69.9
     - 74.1, 72.3 / 76.4, 73.3 / 71.1, 69.9
   * - Gain margin at 0.2, 0.5 and 0.8 V (dB)
     - at least 10
     - 16.1, 12.7, 19.9 / 18.0, 14.7, 21.9 / 13.7, 10.4, 16.7
     - 16.2, 12.9, 19.9 / 18.1, 14.8, 21.9 / 13.8, 10.5, 16.7
   * - Slew, rising and falling (V/us)
     - at least 45
     - 54.2, 81.5 / 47.6, 63.9 / 62.4, 104.4
     - 54.2, 81.8 / 47.7, 63.6 / 62.3, 104.5
   * - THD at 0.6 Vpp, 1 MHz (dB)
     - at most -53
     - -58.7 / -54.0 / -64.0
     - -58.7 / -53.9 / -64.0
   * - Noise at 1 MHz (nV/rtHz)
     - at most 12
     - 10.13 / 11.64 / 8.39
     - 10.13 / 11.64 / 8.39
   * - PSRR at 1 MHz (dB)
     - at least 40
     - 60.7 / 57.4 / 63.6
     - 60.7 / 57.3 / 63.6
   * - Follower window (V)
     - 0.15 to 0.85
     - 0.1 to 0.9 at every corner
     - 0.1 to 0.9 at every corner
   * - Phase margin at ss, 85 C, bcs passives, 0.2, 0.5 and 0.8 V (deg)
     - at least 62
     - 65.3, 67.9, 67.2
     - 65.8, 68.1, 67.3
   * - Gain margin at ff, -40 C, wcs passives, 0.2, 0.5 and 0.8 V (dB)
     - at least 8
     - 12.9, 9.2, 17.3
     - 12.9, 9.3, 17.3
   * - Supply current at ff, 85 C, 1.26 V, bcs passives (mA)
     - at most 1.90
     - 1.882
     - 1.888
   * - Phase margin at ff, 85 C, 1.26 V, bcs passives, 0.2 V (deg)
     - at least 55
     - 68.5
     - 68.9
   * - Phase margin at ss, -40 C, 1.14 V, wcs passives, 0.2 V (deg)
     - at least 55
     - 80.2
     - 80.7
   * - THD at ss, -40 C, 1.14 V, wcs passives (dB)
     - at most -50
     - -52.1
     - -51.9
   * - Rout at 1.14 V: ss, 85 C / ss, -40 C / tt, wcs passives at ss (Ohm)
     - no rise
     - 47.55 / 47.40 / 39.74
     - 46.85 / 45.50 / 39.66

Every target holds, and the residuals that stand in signoff/pending moved by at most 1.5 uV. The larger steered share costs 9 uA of supply current at tt, 25 uA at ss_hot and 6 uA at ff, 85 C, 1.26 V, where 12 uA of room is left, because the diodes and, through them, M8 and M9 carry 2.5 percent more at ss_hot (787.6 uA against 768.4 uA, from ``make tail-switch``). The THD at ss_hot lost 0.06 dB (-53.90 dB against -53.96 dB) and at ss, -40 C, 1.14 V 0.22 dB (-51.92 dB against -52.14 dB). The gain margin, the buffer margin and the ring-down ratio gained a little at every corner. The 30-sample offset row gave the same -3.64 mV and +3.45 mV at both commits. ``make mc`` was not run, because MS1 and MS2 lie outside the first and second stages, whose devices and hand-model currents are unchanged.

Gain margin
-----------

A loop can pass its phase margin and still lie close to oscillation, so the loop bench also prints the gain margin (gm_db) and the closed-loop peaking (peak_db), and the rows gain_margin, gain_margin_low and gain_margin_high hold gm_db to at least 8 dB with the follower at 0.5 V, 0.2 V and 0.8 V. The design targets on the schematic are at least 10 dB at tt, ss_hot and ff_cold at the three levels, with every earlier target kept, and at least 8 dB at ff, -40 C, 1.2 V with wcs passives, outside CI.

The design of commit 077545c had a gain margin of 7.3 dB at ff_cold and 6.2 dB at ff, -40 C, wcs. A scratch AC run of its follower at ff_cold, outside the project, which split the loop at the second stage's output v2, shows why. Above the UGF the nulling zero flattens the second stage's response to a plateau of about gm1 (Rz - 1/gm6), -6 dB to -10 dB from 370 MHz to 1.2 GHz, while the buffer's closed loop, peaking by 0.9 dB near 270 MHz, turns the phase by -69 deg at 370 MHz. The loop therefore crosses -180 deg near 400 MHz, only three times its UGF, with |T| about -7 dB. A lower Rz lowers the plateau but leaves the second pole uncancelled, which takes the phase margin at ss, 85 C with bcs passives below 62 deg. A faster buffer with less lag peaks more and loses gain margin. The lever that moved both margins was the load on the second stage's output, where the error pairs' gates were 268 fF of 395 fF in the hand model. Sizing both error pairs for a gm/Id of 22 in place of 25 takes them from 32 and 16 fingers to 12 and 8 and their load on the second stage from 268 fF to 116 fF, and M6 at 0.35 um in place of 0.5 um cuts its gate capacitance on the first stage's output from 188 fF to 136 fF. The narrower pairs give the buffer a lower A G, which 30 uA bleeds and 152-unit output devices restore at a lower supply current. MNT and MTD are doubled to 64 and 8 units, so that MNT keeps 15 mV of the hand model's saturation margin at ss_hot behind the narrower NMOS pair.

Attempts
~~~~~~~~

Each attempt was built from designs/opamp.toml with the named inputs changed, in a copy of the tree of commit 077545c with the loop bench's gain margin, and run through ``signoff sim`` on the schematic. Rz and Cc are the built values at tt (whole rppd segments and cap_cmim units). The gain margin is the least over 0.2 V, 0.5 V and 0.8 V, the phase margin at ss, 85 C, 1.2 V with bcs passives the least over the three levels. Attempts 1 to 13 ran with a straight chord between the sweep's points in place of the cubics, which reads the op amp's margin within 0.01 dB of them (9.571 dB against 9.567 dB at tt on the design of commit a56e95a). Attempts 11 to 13 are copied from their printed run, whose tables were not kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Rz (Ohm)
     - Cc (pF)
     - Gain margin tt / ss_hot / ff_cold (dB)
     - Gain margin ff, -40 C, wcs (dB)
     - Phase margin ss, 85 C, bcs (deg)
     - Other figures
   * - 1. commit 077545c
     - 681
     - 1.67
     - 9.6 / 11.4 / 7.3
     - 6.2
     - 61.7
     - UGF at ss_hot 67.9 MHz, buffer margin at ff_cold 57.6 deg, Rout at ss_hot 41.2 Ohm, 1.947 mA at ff, 85 C, 1.26 V
   * - 2. Rz lowered
     - 505
     - 1.67
     - 10.4 / 12.2 / 8.3
     - 8.9
     - 56.5
     - UGF at ss_hot 65.6 MHz, buffer margin at ff_cold 57.8 deg
   * - 3. Rz lowered further
     - 394
     - 1.67
     - 9.8 / 11.2 / 8.0
     - 10.1
     - 53.1
     - UGF at ss_hot 65.0 MHz, buffer margin at ff_cold 57.8 deg
   * - 4. Rz lowered, Cc raised
     - 561
     - 1.83
     - 11.0 / 12.9 / 8.7
     - 8.4
     - 61.0
     - UGF at ss_hot 60.9 MHz, buffer margin at ff_cold 57.7 deg
   * - 5. M7 56 and M6 28 units (280 uA)
     - 585
     - 1.67
     - 10.2 / 12.1 / 7.9
     - 7.3
     - 61.2
     - UGF at ss_hot 66.8 MHz, buffer margin at ff_cold 57.9 deg
   * - 6. M7 64 and M6 32 units (320 uA)
     - 513
     - 1.67
     - 10.6 / 12.5 / 8.4
     - 8.2
     - 60.9
     - UGF at ss_hot 66.0 MHz, buffer margin at ff_cold 58.2 deg
   * - 7. lag 2.5
     - 681
     - 1.67
     - 9.0 / 10.8 / 6.8
     - 5.4
     - 63.5
     - UGF at ss_hot 67.6 MHz, buffer margin at ff_cold 55.1 deg
   * - 8. lag 3.4
     - 681
     - 1.67
     - 9.9 / 11.8 / 7.6
     - 6.9
     - 60.1
     - UGF at ss_hot 68.5 MHz, buffer margin at ff_cold 58.9 deg
   * - 9. lag pole 20 MHz
     - 681
     - 1.67
     - 10.1 / 11.9 / 7.8
     - 6.4
     - 61.2
     - UGF at ss_hot 65.2 MHz, buffer margin at ff_cold 60.8 deg
   * - 10. lag pole 45 MHz
     - 681
     - 1.67
     - 8.8 / 10.7 / 6.4
     - 5.8
     - 63.5
     - UGF at ss_hot 70.3 MHz, buffer margin at ff_cold 52.9 deg
   * - 11. M8 and M9 104 units, MAT 24, MNT 40 (lower mirror ratio, more error-pair current)
     - 681
     - 1.67
     - 9.7 / 11.5 / 7.5
     - 6.1
     - 62.2
     - 57.2 deg buffer margin at ff_cold, 2.054 mA at ff, 85 C, 1.26 V
   * - 12. as 11, lag 2.2
     - 681
     - 1.67
     - 8.6 / 10.4 / 6.4
     - 4.5
     - 65.5
     - buffer margin 51.3 deg at ff_cold, closed-loop peaking of the buffer
   * - 13. as 11, lag 1.8 from 40 MHz
     - 681
     - 1.67
     - 7.6 / 9.4 / 5.3
     - 3.3
     - 68.0
     - buffer margin 45.0 deg at ff_cold
   * - 14. M6 at L = 0.35 um, 24 units
     - 597
     - 1.67
     - 10.5 / 12.4 / 8.2
     - 7.6
     - 61.3
     - UGF at ss_hot 67.4 MHz, buffer margin at ff_cold 57.9 deg
   * - 15. as 14, Rz lowered
     - 516
     - 1.67
     - 10.9 / 12.8 / 8.6
     - 8.9
     - 58.8
     - UGF at ss_hot 66.4 MHz, buffer margin at ff_cold 58.0 deg
   * - 16. as 14, lag pole 24 MHz
     - 597
     - 1.67
     - 10.8 / 12.7 / 8.5
     - 7.8
     - 60.9
     - UGF at ss_hot 66.0 MHz, buffer margin at ff_cold 59.8 deg
   * - 17. as 14, Rz lowered, lag pole 24 MHz
     - 516
     - 1.67
     - 11.2 / 13.1 / 8.9
     - 9.1
     - 58.5
     - UGF at ss_hot 65.0 MHz, buffer margin at ff_cold 59.9 deg
   * - 18. M6 at 0.35 um, error pairs sized for gm/Id 22 (12 and 8 fingers)
     - 597
     - 1.67
     - 13.6 / 15.7 / 11.1
     - 10.5
     - 60.6
     - UGF at ss_hot 64.9 MHz, buffer margin at ff_cold 66.7 deg, Rout at ss_hot 47.8 Ohm, 1.933 mA at ff, 85 C, 1.26 V
   * - 19. as 18, Rz lowered
     - 491
     - 1.67
     - 13.8 / 15.8 / 11.5
     - 12.2
     - 58.5
     - UGF at ss_hot 63.9 MHz, buffer margin at ff_cold 66.8 deg, Rout at ss_hot 47.8 Ohm, 1.933 mA at ff, 85 C, 1.26 V
   * - 20. M6 at 0.35 um, error pairs for gm/Id 20
     - 597
     - 1.67
     - 15.1 / 17.2 / 12.5
     - 12.1
     - 59.1
     - UGF at ss_hot 63.4 MHz, buffer margin at ff_cold 71.9 deg, Rout at ss_hot 53.8 Ohm, 1.922 mA at ff, 85 C, 1.26 V
   * - 21. as 18, 30 uA bleeds, M8 and M9 160 units
     - 597
     - 1.67
     - 12.9 / 15.0 / 10.5
     - 10.2
     - 61.0
     - UGF at ss_hot 66.6 MHz, buffer margin at ff_cold 64.5 deg, Rout at ss_hot 41.4 Ohm, 1.908 mA at ff, 85 C, 1.26 V
   * - 22. as 18, M8 and M9 148 units
     - 597
     - 1.67
     - 13.6 / 15.6 / 11.1
     - 10.4
     - 60.9
     - UGF at ss_hot 65.0 MHz, buffer margin at ff_cold 66.5 deg, Rout at ss_hot 44.0 Ohm, 2.042 mA at ff, 85 C, 1.26 V
   * - 23. as 21, Cc lowered
     - 597
     - 1.60
     - 12.6 / 14.6 / 10.1
     - 10.0
     - 59.7
     - UGF at ss_hot 69.5 MHz, buffer margin at ff_cold 64.5 deg, Rout at ss_hot 41.4 Ohm, 1.908 mA at ff, 85 C, 1.26 V
   * - 24. as 21, Rz raised
     - 681
     - 1.67
     - 12.3 / 14.4 / 9.9
     - 8.9
     - 62.7
     - UGF at ss_hot 67.9 MHz, buffer margin at ff_cold 64.5 deg, Rout at ss_hot 41.4 Ohm, 1.908 mA at ff, 85 C, 1.26 V
   * - 25. as 21, lag pole 25 MHz
     - 597
     - 1.67
     - 13.2 / 15.3 / 10.8
     - 10.3
     - 60.0
     - UGF at ss_hot 65.3 MHz, buffer margin at ff_cold 66.4 deg, Rout at ss_hot 41.4 Ohm, 1.908 mA at ff, 85 C, 1.26 V
   * - 26. as 24, M8 and M9 156 units
     - 681
     - 1.67
     - 12.4 / 14.4 / 9.9
     - 8.9
     - 62.7
     - UGF at ss_hot 68.0 MHz, buffer margin at ff_cold 64.5 deg, Rout at ss_hot 42.4 Ohm, 1.878 mA at ff, 85 C, 1.26 V
   * - 27. as 24, pairs for gm/Id 21.5, M8 and M9 164 units
     - 681
     - 1.67
     - 12.3 / 14.3 / 9.9
     - 8.9
     - 62.8
     - UGF at ss_hot 67.9 MHz, buffer margin at ff_cold 64.5 deg, Rout at ss_hot 40.4 Ohm, 1.939 mA at ff, 85 C, 1.26 V
   * - 28. as 26, Rz lowered
     - 662
     - 1.67
     - 12.5 / 14.6 / 10.0
     - 9.2
     - 62.3
     - UGF at ss_hot 67.6 MHz, buffer margin at ff_cold 64.5 deg, Rout at ss_hot 42.4 Ohm, 1.878 mA at ff, 85 C, 1.26 V
   * - 29. commit a56e95a: as 28, MNT 64 and MTD 8 units, M8 and M9 152 units
     - 662
     - 1.67
     - 12.5 / 14.6 / 10.1
     - 9.2
     - 63.0
     - UGF at ss_hot 67.5 MHz, buffer margin at ff_cold 64.4 deg, Rout at ss_hot 43.4 Ohm, 1.876 mA at ff, 85 C, 1.26 V

Rz alone moves the gain margin at ff_cold by about 1 dB for 5 deg of phase margin at ss, 85 C, bcs, and below about 500 Ohm the gain margin falls again as the second pole's phase sets in. More second-stage current (attempts 5 and 6) raised the gain margin at ff_cold by up to 1.1 dB and left the phase margin at ss, 85 C, bcs about where it was, for 40 uA to 80 uA more supply current, for which the target at ff, 85 C, 1.26 V had no room. The narrower error pairs (attempt 18) raised the gain margin at ff_cold from 8.2 dB to 11.1 dB and the buffer margin by 9 deg, and the later attempts spent that on Rout, the supply current and the phase margin at ss, 85 C, bcs.

Figures at commit a56e95a
~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from a ``signoff run signoff/opamp.toml`` of the design at commit a56e95a, on the schematic, before the slew change (see Slew and distortion). The residuals at the edges and the peaking are not rows, and were read from the post-processing logs of the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss_hot
     - ff_cold
   * - Gain (dB)
     - at least 50
     - 53.0
     - 51.9
     - 54.5
   * - UGF (MHz)
     - at least 66
     - 88.9
     - 67.5
     - 126.1
   * - Phase margin (deg)
     - at least 60
     - 75.1
     - 76.8
     - 72.3
   * - Gain margin at 0.5 V (dB)
     - at least 10
     - 12.5
     - 14.6
     - 10.1
   * - Gain margin at 0.2 V (dB)
     - at least 10
     - 15.6
     - 17.7
     - 13.0
   * - Gain margin at 0.8 V (dB)
     - at least 10
     - 18.3
     - 20.4
     - 15.1
   * - Closed-loop peaking at 0.2 V, 0.5 V, 0.8 V (dB)
     - none
     - -0.05, -0.02, 0.01
     - -0.07, -0.02, -0.02
     - -0.03, -0.02, 0.08
   * - Rout at 1 MHz (Ohm)
     - at most 45
     - 36.9
     - 43.4
     - 30.5
   * - Supply current (mA)
     - at most 1.85
     - 1.507
     - 1.436
     - 1.549
   * - Buffer margin (deg)
     - at least 50
     - 69.7
     - 74.1
     - 64.4
   * - Follower window (V)
     - 0.15 to 0.85
     - 0.102 to 0.9
     - 0.123 to 0.9
     - 0.100 to 0.9
   * - Phase margin at 0.2 V (deg)
     - at least 60
     - 70.8
     - 73.6
     - 66.8
   * - Phase margin at 0.8 V (deg)
     - at least 60
     - 69.2
     - 70.4
     - 66.3
   * - Ring-down ratio at 0.5 V
     - at most 0.3
     - 0.225
     - 0.170
     - 0.336 (miss)
   * - Ring-down ratio at 0.2 V
     - at most 0.3
     - 0.225
     - 0.174
     - 0.308 (miss)
   * - Ring-down ratio at 0.8 V
     - at most 0.3
     - 0.235
     - 0.208
     - 0.292
   * - Ring-down residual at 0.5 V (uV)
     - at most 50
     - 11.8
     - 36.3
     - 11.8
   * - Ring-down residual at 0.2 V (uV)
     - at most 50
     - 18.7
     - 75.1 (miss)
     - 11.8
   * - Ring-down residual at 0.8 V (uV)
     - at most 50
     - 49.6
     - 325.3 (miss)
     - 12.9

Every gain-margin target holds, the least being 10.1 dB at ff_cold at 0.5 V, and the loop shows no peaking above 0.1 dB. The ring-down at ff_cold falls from 0.452 to 0.336 at 0.5 V and from 0.354 to 0.308 at 0.2 V, which is still over the target of 0.3, and the residuals at ss_hot are as limited as before (see Complementary error amplifier). Those misses stay in signoff/pending with these figures.

Runs outside CI
~~~~~~~~~~~~~~~

``make schematic-crossings`` on the design at commit a56e95a gives:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Figure
     - Target
     - 0.2 V
     - 0.5 V
     - 0.8 V
   * - ss, 85 C, 1.2 V, bcs passives
     - phase margin (deg), UGF (MHz)
     - at least 62
     - 63.0, 68.6
     - 65.1, 82.2
     - 63.0, 43.7
   * - ff, -40 C, 1.2 V, wcs passives
     - gain margin (dB)
     - at least 8
     - 12.7
     - 9.2
     - 15.9
   * - ff, -40 C, 1.2 V, wcs passives
     - phase margin (deg), UGF (MHz)
     - none
     - 80.8, 93.0
     - 86.5, 108.9
     - 76.6, 64.2
   * - ss, -40 C, 1.14 V, wcs passives
     - phase margin (deg), UGF (MHz)
     - at least 55
     - 76.6, 90.0
     - not run
     - 82.0, 1.1 (miss)
   * - ff, 85 C, 1.26 V, bcs passives
     - phase margin (deg), UGF (MHz)
     - at least 55
     - 66.3, 69.7
     - not run
     - not run
   * - ff, 85 C, 1.26 V, bcs passives
     - supply current (mA)
     - at most 1.90
     - not run
     - 1.876
     - not run

The phase margin at ss, 85 C with bcs passives and the supply current at ff, 85 C, 1.26 V now meet their targets. The loop at ss, -40 C, 1.14 V with the follower at 0.8 V still collapses (UGF 1.1 MHz), because 0.8 V lies above the input common-mode range there.

Slew and distortion
-------------------

Two benches measure the stretch rows of the large signal, both with the full load.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Prints
   * - slew.sp
     - unity-gain follower, input stepped from 0.2 V to 0.6 V at 10 ns and back at 110 ns with 10 ps edges, 42 ps steps to 200 ns
     - rise_vus and fall_vus, 10 to 90 percent of each edge between OUT's own settled levels (its mean over the 5 ns before each edge and before the end)
   * - thd.sp
     - inverting amplifier of gain -1 (20 kOhm in, 20 kOhm back, INP at 0.5 V), 0.6 Vpp at OUT at 1 MHz, five periods in 2 ns steps
     - thd_db from ngspice's fourier over the last period (ten harmonics), and from its post thd_fft_db

The slew bench stops with an error when OUT moves by less than 0.1 V on either edge. Because the levels are OUT's own, a clipped output is timed over its own swing and can't read faster than it slews. ``python3 -m sg13blocks.post thd`` resamples the last period of OUT on 4096 points and takes the harmonics 2 to 10 over the fundamental in amplitude with numpy. It fails when its figure lies more than 1 dB from ngspice's, which catches a slip between amplitude and power (6 dB) in either computation.

The post is tested on a pure sine, a 1 percent third harmonic (-40 dB within 0.01 dB), a sine clipped at 0.25 V of 0.3 V against its Fourier series (within 0.05 dB), ngspice figures 0.99 dB and 1.01 dB either side of its own, and missing and garbled files. The slew bench is tested on an ideal follower that slews at 50 V/us up and 80 V/us down (both within 1 percent, so a swapped edge is caught), the same clipped at 0.5 V (its own rate, not 62.5 V/us), and one that never moves (the error).

The rising edge of the design of commit a56e95a was slow: 44.2, 38.9 and 50.8 V/us at tt, ss_hot and ff_cold against the target of 45 V/us, with the falling edge at 64.8, 54.2 and 78.5 V/us. A scratch run of an intermediate design (M5 at 30 units, 150 uA, with the input pair for gm/Id 14), with the tail current and the drain currents of the pair probed, showed M5 giving 107 uA to 120 uA while OUT rose, and up to 190 uA while it fell. Two effects add up on the rising edge. The tail follows OUT at one source-gate voltage above it, so M5's drain rises to within 0.2 V of VDD. The drains of M7 and MAT and the tail kick the PMOS bias line through their gate-drain capacitance, which lifted it by 20 mV while v2 rose and lowered it by 22 mV while v2 fell. With an ideal 3 pF capacitor from the bias line to VDD in the same scratch netlist, the rising edge gained 8 V/us at tt (53.3 V/us to 61.2 V/us). No such capacitor is built. The committed design raises the tail instead, and keeps the UGF with a narrower input pair:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Rise tt / ss_hot / ff_cold (V/us)
     - Fall (V/us)
     - Other figures
   * - commit a56e95a
     - 44.2 / 38.9 / 50.8
     - 64.8 / 54.2 / 78.5
     - UGF at ss_hot 67.5 MHz
   * - M5 32 units (160 uA)
     - 60.1 / 53.2 / 68.7
     - 89.7 / 75.5 / 108.2
     - input pair at gm/Id 18, so the UGF rises with the tail
   * - M5 30 units, input pair for gm/Id 14
     - 53.3 / 46.9 / 61.3
     - 79.9 / 63.0 / 101.9
     - 1.905 mA at ff, 85 C, 1.26 V
   * - the same, M8 and M9 148 units
     - 53.3 / 46.9 / 61.3
     - 79.9 / 63.0 / 101.8
     - 1.873 mA there, ring-down at ff_cold 0.297 at 0.5 V; M5's 15 two-finger units can't be common-centroid
   * - M5 28 units, input pair for gm/Id 15
     - 49.7 / 43.6 / 57.3
     - 74.0 / 58.9 / 93.7
     - misses the rise at ss_hot
   * - M5 32 units, input pair for gm/Id 14, M8 and M9 148 units
     - 57.0 / 50.2 / 65.5
     - 86.3 / 67.2 / 109.1
     - UGF at ff_cold 132 MHz, ring-down at ff_cold 0.311 at 0.5 V
   * - committed: the same with Cc 1.75 pF
     - 54.2 / 47.6 / 62.4
     - 81.2 / 62.8 / 104.9
     - ring-down at ff_cold 0.289 at 0.5 V
   * - the same with Cc 1.83 pF
     - 51.6 / 45.3 / 59.6
     - 76.2 / 59.0 / 100.3
     - UGF at ss_hot 66.3 MHz

The hand model of the sizing slews at M5's quiescent current over Cc and then settles linearly with the UGF. It gives 73.6 V/us at tt, which the falling edge (81.2 V/us) meets within 10 percent. The rising edge (54.2 V/us) lies 26 percent under it, because the model holds M5 at its quiescent current. ``tests/test_benches.py`` compares both edges with the hand figure within 25 percent, and the rising edge stood there as a listed miss (an expected failure). The hand model of the whole op amp (see Whole op amp against its benches) runs M5 at its own VSD of 0.25 V, where it gives 151 uA of its nominal 160 uA, and slews at 68.1 V/us at tt, so the rising edge now lies 20 percent under it and the falling edge 19 percent over it, both inside the test's bound.

The narrower input pair raises the hand offset at 3 sigma from 3.94 mV to 4.36 mV and the input noise at 1 MHz from 9.9 to 10.7 nV/rtHz at tt. The mirror M3/M4 carries 80 uA, so its VGS comes closer to M6's.

Figures of the committed design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from a ``signoff run signoff/opamp.toml`` of the committed design, on the schematic. The residuals at the edges and the peaking are not rows, and were read from the post-processing logs of the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss_hot
     - ff_cold
   * - Gain (dB)
     - at least 50
     - 51.8
     - 50.7
     - 53.1
   * - UGF (MHz)
     - at least 66
     - 90.3
     - 69.0
     - 126.4
   * - Phase margin (deg)
     - at least 60
     - 79.0
     - 80.2
     - 77.2
   * - Gain margin at 0.5 V (dB)
     - at least 10
     - 12.7
     - 14.6
     - 10.4
   * - Gain margin at 0.2 V (dB)
     - at least 10
     - 16.2
     - 18.1
     - 13.8
   * - Gain margin at 0.8 V (dB)
     - at least 10
     - 19.9
     - 22.0
     - 16.7
   * - Closed-loop peaking at 0.2 V, 0.5 V, 0.8 V (dB)
     - none
     - -0.05, -0.02, -0.02
     - -0.08, -0.03, -0.02
     - -0.04, -0.02, 0.01
   * - Rout at 1 MHz (Ohm)
     - at most 45
     - 37.9
     - 44.7
     - 31.3
   * - Supply current (mA)
     - at most 1.85
     - 1.520
     - 1.451
     - 1.561
   * - Slew, rising (V/us)
     - at least 45
     - 54.2
     - 47.6
     - 62.4
   * - Slew, falling (V/us)
     - at least 45
     - 81.2
     - 62.8
     - 104.9
   * - THD at 0.6 Vpp, 1 MHz (dB)
     - at most -53
     - -58.7
     - -53.9
     - -63.9
   * - Buffer margin (deg)
     - at least 50
     - 69.8
     - 74.2
     - 64.5
   * - Follower window (V)
     - 0.15 to 0.85
     - 0.100 to 0.9
     - 0.109 to 0.9
     - 0.100 to 0.9
   * - Phase margin at 0.2 V (deg)
     - at least 60
     - 74.2
     - 76.4
     - 71.2
   * - Phase margin at 0.8 V (deg)
     - at least 60
     - 73.4
     - 74.2
     - 71.2
   * - Ring-down ratio at 0.5 V
     - at most 0.3
     - 0.185
     - 0.136
     - 0.289
   * - Ring-down ratio at 0.2 V
     - at most 0.3
     - 0.192
     - 0.154
     - 0.258
   * - Ring-down ratio at 0.8 V
     - at most 0.3
     - 0.170
     - 0.140
     - 0.219
   * - Ring-down residual at 0.5 V (uV)
     - at most 50
     - 12.1
     - 42.3
     - 12.1
   * - Ring-down residual at 0.2 V (uV)
     - at most 50
     - 22.1
     - 86.5 (miss)
     - 12.1
   * - Ring-down residual at 0.8 V (uV)
     - at most 50
     - 146.8 (miss)
     - 459.0 (miss)
     - 12.6

The ngspice and numpy THD agree within 0.03 dB at every corner. The least room is in the THD at ss_hot (0.9 dB), the gain at ss_hot (0.7 dB) and Rout at ss_hot (0.3 Ohm). The ring-down at ff_cold now meets 0.3 at every level. The narrower input pair needs a larger VSG, so the first stage runs out of headroom earlier with the follower at 0.8 V (UGF 29 MHz at ss_hot, against 36 MHz before), and the residual there grew from 49.6 uV to 146.8 uV at tt and from 325 uV to 459 uV at ss_hot. That target was already missed at ss_hot, and it stays in signoff/pending with these figures.

Runs outside CI
~~~~~~~~~~~~~~~

``make schematic-crossings`` on the committed design gives:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Figure
     - Target
     - 0.2 V
     - 0.5 V
     - 0.8 V
   * - ss, 85 C, 1.2 V, bcs passives
     - phase margin (deg), UGF (MHz)
     - at least 62
     - 65.9, 69.8
     - 68.5, 84.0
     - 68.4, 34.9
   * - ff, -40 C, 1.2 V, wcs passives
     - gain margin (dB)
     - at least 8
     - 12.9
     - 9.1
     - 17.0
   * - ss, -40 C, 1.14 V, wcs passives
     - phase margin (deg), UGF (MHz)
     - at least 55
     - 80.7, 89.8
     - not run
     - 83.9, 0.7 (miss)
   * - ff, 85 C, 1.26 V, bcs passives
     - phase margin (deg), UGF (MHz)
     - at least 55
     - 69.1, 71.2
     - not run
     - not run
   * - ff, 85 C, 1.26 V, bcs passives
     - supply current (mA)
     - at most 1.90
     - not run
     - 1.883
     - not run
   * - ss, -40 C, 1.14 V, wcs passives
     - THD at 0.6 Vpp, 1 MHz (dB)
     - at most -50
     - not run
     - -52.2 (numpy -52.2)
     - not run

The THD at ss, -40 C, 1.14 V with wcs passives is -52.2 dB, under its bound of -50 dB. The loop at ss, -40 C, 1.14 V with the follower at 0.8 V still collapses (UGF 0.7 MHz), because 0.8 V lies above the input common-mode range there.

Offset, noise and supply rejection
----------------------------------

Three benches join the op amp's: offset.sp prints OUT minus INP of the follower at 0.5 V as vos_mv, one mismatch sample a run; psrr.sp puts 1 V of AC on VDD and prints minus 20 log of OUT at 1 MHz, with IBIAS an ideal current source, so the figure holds no coupling through the user's bias generator; and noise.sp prints the input-referred density at 1 MHz. The offset row runs offset.sp on 30 fixed seeds in ``signoff run``, and the kit draws the mismatch while ngspice reads the netlist, so the seed reaches the deck through signoff's ``.option seed``. ``make mc`` runs it on 300 seeds at tt and ``make noise`` runs noise_shares.sp, the same noise run with every device's contribution, which only the schematic's device names let its post group.

The hand figures:

- Offset. The section mos_tt_mismatch of the kit's low-voltage MOS corner library draws, for every instance, VT with a sigma of 3.9 mV um (NMOS) or 2.2 mV um (PMOS) over sqrt(W L), the mobility factor with 0.5 or 0.33 percent um over sqrt(W L), and the drawn W and L with 4 nm and 2 nm. Every unit of a device is an instance of its own, so a device of N units averages N draws. A current-factor error reaches the input as itself times Id/gm1, the load's VT error as gm3/gm1 of it, and both sides of the pair and of the load count. The systematic part is (VGS6 - VGS3) over the first stage's gain, because M4's drain sits at M6's VGS and M3's at its own.
- Noise. ``python3 -m sg13blocks.analysis.noise_fit`` runs ``.noise`` on one instance of M1 and of M3 at the sizing's quiescent VGS and VDS at each corner, its drain loaded by a noiseless 1 kOhm, and fits the input-referred density: white at 1 GHz, and a straight line in log-log through what remains from 1 Hz to 10 kHz (exponents 0.99976 to 0.99996). It writes sg13blocks/analysis/data/noise_fit.toml, which says that it is generated, and ``make process`` runs it after the process fit. N instances divide the density by N, the load reaches the input through gm3/gm1, and both sides count.
- Supply rejection. The bias gates follow VDD through the diode MB3, so each PMOS source's current moves by its gds times VDD. M5's share splits evenly in the pair as a common-mode current, which the mirror passes to v1 short by (gds1 + gds3)/gm3: 1/PSRR = gds5 (gds1 + gds3) / (2 gm1 gm3). M7's goes into v2, where the Miller loop refers it to the input as 2 pi f Cc gds7 / (gm1 gm6). The two add: at 1 MHz at tt the tail's path alone gives 58.4 dB and the second stage's 81.9 dB, 57.8 dB together.

``sg13blocks.analysis.versus`` holds the noise within 20 percent and the PSRR within 6 dB of the benches at every corner (in the table of Whole op amp against its benches, from ``make analysis``), and ``make mc`` holds the offset sigma within 25 percent of its 300 samples' and fails when the mean plus or minus three sigma leaves 4 mV. CI runs only the offset row's 30 samples inside ``signoff run``, which put the sample sigma anywhere from 0.74 to 1.26 of the true one at 95 percent, so ``test_offset_sigma_against_the_offset_rows_samples`` holds the hand sigma within a factor of 2 of theirs.

The design targets are the offset's mean plus and minus three sigma inside 4 mV at tt, the noise at most 12 nV/rtHz and the PSRR at least 40 dB at the three corners. The design at the start of this work missed the offset target: 300 samples (``signoff sim signoff/opamp.toml offset --schematic --samples 300`` at commit 58f95fd) gave a mean of +0.734 mV and a sigma of 1.29 mV, so mean plus three sigma was 4.60 mV. The hand model gave the same sigma, and 1.19 mV of it came from the load's VT (M3 and M4, 12 units of 1.75/0.75 um), and the mean from M6 sitting 16 mV above M3's VGS. Three attempts were run on the schematic:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Hand sigma x 3 and mean (mV)
     - ngspice
     - Verdict
   * - M3 and M4 at L = 1.0 um
     - 3.21 and +0.19
     - ring-down ratio 0.303 at ff_cold, phase margin 77.1 / 78.4 / 75.1 deg
     - misses the ring-down target of 0.3, because the mirror's pole falls from 696 to 487 MHz at ff_cold
   * - M3 and M4 at L = 0.9 um
     - 3.43 and +0.38
     - ring-down ratio 0.298 at ff_cold
     - 3.81 mV predicted, too close to 4 mV
   * - M3 and M4 at L = 0.9 um, M6 at 28 units (committed)
     - 3.43 and -0.07
     - ring-down ratio 0.298 at ff_cold; 300 samples in the table below
     - meets every target

M6's four more units lower its VGS onto M3's, and raise gm6 from 3.49 to 3.65 mS; Rz keeps its segment (nulling 2.42). On the schematic (``signoff run signoff/opamp.toml --only spec`` and ``make schematic-crossings`` on the committed design's netlists before the commit, whose passives differ only in the comment line of cap_lag) every earlier target holds: gain 52.5 / 51.5 / 53.9 dB, UGF 90.4 / 69.1 / 126.6 MHz, phase margin 78.4 / 79.7 / 76.4 deg, gain margin 12.7 / 14.7 / 10.4 dB, ring-down ratio 0.194 / 0.143 / 0.298, Rout 37.9 / 44.7 / 31.4 Ohm, slew 54.2 / 47.6 / 62.4 V/us rising, THD -58.8 / -54.0 / -64.1 dB at tt / ss_hot / ff_cold; at the crossings the phase margin at ss, 85 C with bcs passives is at least 65.3 deg, the gain margin at ff, -40 C with wcs passives at least 9.2 dB, the supply current at ff, 85 C, 1.26 V 1.882 mA and the THD at ss, -40 C, 1.14 V -52.1 dB. The residuals at the edges, already misses, read 140.1 uV at tt and 474 uV at ss_hot at 0.8 V (146.8 uV and 459 uV before), and 84.8 uV at ss_hot at 0.2 V (86.5 uV before).

The noise is 10.13 / 11.64 / 8.39 nV/rtHz in that spec run, against 9.50 / 10.79 / 7.98 from the hand model, and ``make noise`` gives the pair 66.4 / 67.5 / 65.3 percent of it and the load 33.5 / 32.3 / 34.6 percent (the hand model: 64.4 and 35.6 percent at tt). The PSRR is 60.7 / 57.4 / 63.6 dB, against 57.8 / 54.4 / 60.3 dB from the hand model. The offset over 300 samples of the committed design:

.. offset monte carlo begin (generated by python3 -m sg13blocks.analysis.mc --document, do not edit)

300 mismatch samples of the offset bench at tt on the schematic, fixed seeds 1 to 300, run by ``make mc`` in the checkout at commit 3dd7952.

.. list-table::
   :header-rows: 1

   * - Figure
     - mV
   * - mean
     - -0.029
   * - sigma
     - 1.143
   * - mean minus three sigma
     - -3.459
   * - mean plus three sigma
     - 3.401
   * - sigma of the hand model
     - 1.143

.. offset monte carlo end

Output resistance at low supply
-------------------------------

Rout rises as the supply falls, so ``make schematic-crossings`` also runs the rout bench at 1.14 V at three crossings: ss, 85 C with wcs passives (the corner ss_hot with ``--at vdd=1.14``), tt at 27 C (tt with ``--at vdd=1.14``) and ss, -40 C with wcs passives (ss_cold_low). The two rout lines of that target, run alone with ``-j 2`` in the checkout at commit 042e0f3, give the schematic figures below. The buffer bench was run at the same crossings with the same options (``signoff sim signoff/crossings.toml buffer --schematic``), and T is its loop gain at 1 MHz, read from buffer_loop.txt with the 2 kOhm || 2 pF load in place.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Rout, schematic (Ohm)
     - Rout, extracted cells (Ohm)
     - Magnitude of T at 1 MHz
     - Buffer margin (deg)
   * - ss, 85 C, 1.14 V, wcs passives
     - 47.5
     - 48.3
     - 14.2
     - 74.6
   * - ss, -40 C, 1.14 V, wcs passives
     - 47.4
     - 48.2
     - 18.9
     - 71.3
   * - tt, 27 C, 1.14 V
     - 39.7
     - not run
     - 15.8
     - 70.5

Every crossing meets the specification's limit of 50 Ohm. The column of extracted cells comes from a run of the same bench outside the make targets, at commit 042e0f3, with every cell replaced by the netlist that signoff extracted from its layout and the top level still ideal. It was not repeated for this section. The cells take 0.8 Ohm at both ss crossings. They were not run at tt, where the same 0.8 Ohm is assumed.

The sizing, evaluated at ss_hot and at tt with its supply input set to 1.14 V (``operate`` and ``output_resistance`` of ``sg13blocks.analysis.sizing`` on the committed design), predicts 47.4 Ohm and 39.1 Ohm at 1 MHz against the bench's 47.5 and 39.7 Ohm. Its output conductance gds8 + gds9 is 897 uS and 1033 uS there, so Ro is 1115 Ohm and 968 Ohm. The buffer bench's loop gain carries the load, which lowers it by 1 + Ro/2 kOhm, and with LG as the magnitude of T (1 + Ro/2 kOhm), which is 22.2 and 23.4, Ro/(1 + LG) gives 48.2 Ohm and 39.7 Ohm. The simpler 1/(A G + gds8 + gds9) reads 37.7 Ohm at ss, 85 C, 21 percent under the bench, because A G Ro is 28.5 where the buffer bench gives an LG of 22.2. The nodal model, which holds the whole path from the sense gates to the output devices, agrees with the bench.

Room for the layout
~~~~~~~~~~~~~~~~~~~

The layout may add the difference between 50 Ohm and the figure with extracted cells. It can take that room in two ways, and each of them alone uses all of it:

- Series resistance outside the buffer's local loop adds one to one. SENSE is the input of the error pairs and is tied to OUT at the pin, so the path from the pin to the load lies outside the loop, and so does any part of the sense line that does not sit at the pin. T lags by only 4 to 6 deg at 1 MHz, so the output impedance is nearly real and a series resistor adds to its magnitude in full.
- A loss of the buffer's loop gain at 1 MHz raises Rout by about the same fraction, because Rout is near Ro/(1 + LG). The magnitude of the buffer bench's loaded T falls by the same fraction as LG. The allowed loss is 1 minus the figure with extracted cells over 50 Ohm. With LG near 22 the exact figure lies about 5 percent of itself above that, and the table gives the lower one.

Wiring from the output drains to the pin lies inside the local loop and is divided by 1 + LG. Its allowance is the room times 1 + LG, which is Ro over the figure with extracted cells. The process fit holds no ss corner at -40 C, so the sizing gives no Ro there, and the room times 1 plus the magnitude of the loaded T (18.9, which lies under LG) is a lower bound.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Room, series outside the loop (Ohm)
     - Wiring inside the loop (Ohm)
     - Loss of loop gain at 1 MHz (percent)
   * - ss, 85 C, 1.14 V, wcs passives
     - 1.7
     - 39
     - 3.4
   * - ss, -40 C, 1.14 V, wcs passives
     - 1.8
     - at least 36
     - 3.6
   * - tt, 27 C, 1.14 V
     - 9.5
     - 226
     - 18.9

The room outside the loop is at least 1 Ohm at every crossing. The least is 1.7 Ohm at ss, 85 C, 1.14 V with wcs passives, which must hold the output path from the pin to the load and any sense wiring away from the pin, or a loss of 3.4 percent of the buffer's loop gain at 1 MHz, or a share of both.

Transient run lengths
---------------------

CI must fit in 60 minutes on two cores, and the three transient benches were its heaviest simulations. Each now takes at most 5000 time points a run, by a coarser step or a shorter span, with both edges of the slew and ring-down benches and the figures' definitions kept. ``test_transient_decks_take_at_most_5000_steps`` in tests/test_benches.py reads each deck's tran line and fails when the span over the largest step exceeds 5000; ngspice adds 7 to 25 points at the start and at the edges, so the plan's 10 ps over 50 ns for the ring-down passes that count but runs 5020 points. The point counts below are ngspice's ``No. of Data Rows`` in each run.log, the same at every corner and level, and equal to the lengths of the wrdata files of the THD and ring-down runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (commit 042e0f3)
     - Points
     - After (commit 70e486f)
     - Points
   * - slew.sp
     - ``tran 10p 210n 0 10p``, edges at 10 ns and 110 ns, final level over 205 ns to 210 ns
     - 21020
     - ``tran 42p 200n 0 42p``, the same edges, final level over 195 ns to 200 ns
     - 4788
   * - thd.sp
     - ``tran 1n 10u 0 1n``, ten periods of 1 MHz, 1000 points a period
     - 10008
     - ``tran 2n 5u 0 2n``, five periods, 500 points a period; THD_CYCLES in sg13blocks/post.py from 10 to 5
     - 2508
   * - ringdown.sp
     - ``tran 5p 51n 0 5p``, step rising at 1 ns and falling at 26 ns
     - 10220
     - ``tran 11p 51n 0 11p``, the same edges, so that each edge keeps its 25 ns window and SETTLE_SECONDS its 10 ns
     - 4657

Both sets of figures come from ``signoff sim signoff/opamp.toml slew thd ringdown --schematic --corner tt,ss_hot,ff_cold -j 2 --out build/old_tran`` at commit 042e0f3 and the same command with ``--out build/new_tran`` at commit 70e486f, on the schematic built by ``make build/netlist/opamp.spice`` (designs/ and the netlist templates are the same at both commits). That call also runs the rows ring_low and ring_high at their own levels, 0.2 V and 0.8 V. ``signoff sim signoff/opamp.toml ringdown --schematic --corner tt,ss_hot,ff_cold --at level=0.2,0.5,0.8 -j 2``, run in a checkout of 042e0f3 (``--out build/old_levels``) and at 70e486f (``--out build/new_levels``), gave the same ring-down figures to every printed digit. The first call took 14 min 43 s before and 4 min 51 s after on this machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise before / after (V/us)
     - Fall before / after (V/us)
     - thd_db before / after (dB)
     - thd_fft_db before / after (dB)
   * - tt
     - 54.187 / 54.208 (+0.04 %)
     - 81.515 / 81.378 (-0.17 %)
     - -58.749 / -58.750
     - -58.727 / -58.728
   * - ss_hot
     - 47.633 / 47.636 (+0.01 %)
     - 63.870 / 63.753 (-0.18 %)
     - -53.958 / -53.958
     - -53.958 / -53.958
   * - ff_cold
     - 62.372 / 62.420 (+0.08 %)
     - 104.417 / 104.290 (-0.12 %)
     - -64.049 / -64.050
     - -64.049 / -64.050

The slew stays within 0.2 percent on each edge against its bound of 1 percent, and both THD figures within 0.001 dB against 0.5 dB, each on the first try. In the ten-period runs before, the THD of every period from the second on lay within 0.001 dB of the last one's at the three corners (the first period's lay 0.34 dB to 0.47 dB off), so five periods leave three settled periods before the one that both figures take.

.. list-table::
   :header-rows: 1

   * - Corner, level
     - Ratio before / after
     - Residual before, as first read (uV)
     - Residual before / after (uV)
   * - tt, 0.5 V
     - 0.19425 / 0.19427
     - 12.121
     - 8.854 / 8.844
   * - ss_hot, 0.5 V
     - 0.14318 / 0.14319
     - 41.569
     - 41.651 / 41.610
   * - ff_cold, 0.5 V
     - 0.29862 / 0.29865
     - 12.112
     - 1.522 / 1.521
   * - tt, 0.2 V
     - 0.19880 / 0.19880
     - 21.846
     - 21.882 / 21.864
   * - ss_hot, 0.2 V
     - 0.15805 / 0.15805
     - 84.751
     - 84.910 / 84.830
   * - ff_cold, 0.2 V
     - 0.26850 / 0.26852
     - 12.130
     - 7.512 / 7.508
   * - tt, 0.8 V
     - 0.17927 / 0.17929
     - 140.121
     - 140.121 / 140.060
   * - ss_hot, 0.8 V
     - 0.14831 / 0.14832
     - 474.272
     - 474.272 / 474.212
   * - ff_cold, 0.8 V
     - 0.22962 / 0.22965
     - 12.511
     - 9.749 / 9.742

The first reading of these runs missed the residual's bound of 10 percent at four of the nine points (tt at 0.5 V, and ff_cold at every level), by about -20 percent, and three choices of step were tried against it: ``tran 10p 50n 0 10p``, the plan's 10 ps over 50 ns (5020 points, over the limit, and the second window shortened to 24 ns moved every residual by +15 to +46 percent), ``tran 10.3p 51n 0 10.3p`` (4974 points, the same four points missed by -22 to -36 percent) and the committed ``tran 11p 51n 0 11p``. None of the four was OUT's settling. The first edge's window ended on the last sample before the half crossing of the falling step, which starts at 26.01 ns, so it ended 3 ps to 3.5 ps into the fall, where the ramping current had already pulled OUT down by 9.7 uV to 12.1 uV, and where that sample lies depends only on ngspice's step control after the breakpoint. That drop was as large as the whole settling tail at those points (1.5 uV to 9.8 uV).

The post therefore ends each edge's window at the last sample before the next edge's ramp moves the step current by 1 percent of the step (``edge_windows`` in sg13blocks/post.py, commit 489c8f7), and the ratio takes its final value there too. The table gives the figures of both runs read again with that post (``ringdown_bench`` of that post on each ring-down run folder of build/old_tran and build/new_tran), beside the residual as the old post first read the runs before. The ratio now moves by at most 0.00002 and the residual by at most 0.1 percent between the decks, inside the bounds of 0.02 and 10 percent. Against the old post's figures, the mended window moves the ratio by at most 0.0027 (ff_cold at 0.2 V) and lowers the residual only where the ramp's drop had set it. The ring-down rows keep their limits.

The fault buffer_unstable, applied to a copy of commit 70e486f and run with the same ring-down call, still reads ring-down ratios of 1.36, 1.17 and 1.62 at tt, ss_hot and ff_cold, so the fault buffer_unstable_ringdown still fails spec:ringdown_ratio.
