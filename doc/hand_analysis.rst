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

You can regenerate both tables with the following command. It reads the geometries from designs/opamp.toml and needs ngspice and the kit.

.. code-block:: text

   python3 -m sg13blocks.analysis.process_fit

It writes sg13blocks/analysis/data/process_fit.toml (the fits, the kit's mismatch coefficients and the passive corner values) and sg13blocks/analysis/data/gm_id.csv (the sweeps). Both say in their first line that they are generated. The test ``test_committed_tables_match_a_new_run`` reruns the generator and fails when either table differs from the committed one.

The fits at tt are listed below. The table is generated from process_fit.toml by ``python3 -m sg13blocks.analysis.doc_tables``, which writes doc/process_fit_table.rst. ``make process`` runs it after the refit, and ``make doc`` runs it alone. The tests in ``tests/test_doc_tables.py`` fail when the committed table differs from a new run or from the fit at its printed digits.

.. include:: process_fit_table.rst

The input pair and the error pair run in weak or moderate inversion, where the square law has no gm/Id ceiling. Their gm, gds, capacitances and noise are therefore read from the swept table at their current density. The table holds one VDS, so the density is first referred to 0.6 V through gds/Id. This matters for the error pair at L = 0.13 um, which sits at a VSD of about 0.26 V, because DIBL cuts its current by about a third between 0.6 V and 0.3 V.

Sizing
------

The sizing module turns the inputs in the ``[sizing]`` table of designs/opamp.toml into the W, L and finger count of every device and into predicted figures at each corner. The inputs are the supply, VCM, the load, IBIAS, Cc, the nulling resistor as a multiple of 1/gm6, the buffer's lag, a length and finger width per group of unit fingers, the unit count of every mirror device, and the length, gm/Id and finger width of each pair. Currents follow from IBIAS and the unit counts, and the module stops with an error when the counts don't balance M6 against M7 or M8 against M9. A design is tuned by changing these inputs, and ``pair_input`` takes its fingers from the sizing of M1.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
   * - MB1, MB2
     - NMOS diode on IBIAS and its copy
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

The figures come from a nodal model of the whole amplifier with the small-signal values of every device at its corner. The model holds the mirror pole, the nulling resistor and Cc, the error pair's gate on the second-stage output, both gate nodes of the buffer with their lag networks, and the load. Tails are ideal in the small-signal model, and currents are those of the unit ratios at every corner. The open-loop gain, UGF and phase margin are read from the response at M2's gate, and the buffer's local margin from its own loop broken at MA2's gate. Rout is the output impedance at 1 MHz with the inputs grounded and the load removed. The slew figure is that of the follower bench (0.2 V to 0.6 V, 10 to 90 percent), which slews at I5/Cc until the error falls to I5/gm1 and then settles with the UGF. Offset counts the VT and mobility mismatch of the pair and of the mirror load, and noise counts the thermal and flicker noise of M1 to M4 at 1 MHz. You can print the report with the following command.

.. code-block:: text

   python3 -m sg13blocks.analysis.sizing

A run of that command on the committed design gives:

::

   Devices (W and L in um, at tt)
   device type                 W     L fingers finger   Id uA    VGS    VDS    gm uS  gm/Id
   MB1    sg13_lv_nmos      4.00  0.50       4   1.00    20.0  0.405  0.405    288.8   14.4
   MB2    sg13_lv_nmos      4.00  0.50       4   1.00    20.0  0.401  0.707    299.3   15.0
   MB3    sg13_lv_pmos     12.00  0.50       4   3.00    20.0  0.493  0.493    260.1   13.0
   M5     sg13_lv_pmos     72.00  0.50      24   3.00   120.0  0.495  0.288   1541.2   12.8
   M7     sg13_lv_pmos    120.00  0.50      40   3.00   200.0  0.491  0.700   2633.1   13.2
   MAT    sg13_lv_pmos    120.00  0.50      40   3.00   200.0  0.495  0.305   2571.3   12.9
   M3     sg13_lv_nmos     21.00  1.00      12   1.75    60.0  0.377  0.377    859.2   14.3
   M4     sg13_lv_nmos     21.00  1.00      12   1.75    60.0  0.377  0.377    859.2   14.3
   M6     sg13_lv_nmos     70.00  1.00      40   1.75   200.0  0.375  0.500   2897.7   14.5
   MA3    sg13_lv_nmos      4.00  0.13       4   1.00   100.0  0.632  0.632   1025.6   10.3
   MA4    sg13_lv_nmos      4.00  0.13       4   1.00   100.0  0.632  0.632   1025.6   10.3
   MN     sg13_lv_nmos      4.00  0.13       4   1.00   100.0  0.633  0.606   1021.0   10.2
   M9     sg13_lv_nmos     50.00  0.13      50   1.00  1250.0  0.637  0.500  12524.5   10.0
   MP     sg13_lv_pmos      8.00  0.13       4   2.00   100.0  0.594  0.594    950.7    9.5
   M8     sg13_lv_pmos    100.00  0.13      50   2.00  1250.0  0.589  0.700  12160.7    9.7
   M1     sg13_lv_pmos    120.00  0.50      24   5.00    60.0  0.412  0.535   1091.7   18.2
   M2     sg13_lv_pmos    120.00  0.50      24   5.00    60.0  0.412  0.535   1091.7   18.2
   MA1    sg13_lv_pmos    240.00  0.13      48   5.00   100.0  0.394  0.263   2274.0   22.7
   MA2    sg13_lv_pmos    240.00  0.13      48   5.00   100.0  0.394  0.263   2274.0   22.7

   Passives at tt
   Cc 1.60 pF, Rz 690 Ohm, lag 650 Ohm in series with 0.98 pF on each buffer diode node

   Predicted figures
   figure                                  tt    ss_hot   ff_cold
   gain (dB)                             68.1      65.7      70.9
   UGF (MHz)                            101.5      78.5     140.5
   phase margin (deg)                    81.9      81.7      81.3
   Rout at 1 MHz (Ohm)                   39.8      44.4      34.3
   buffer loop crossing (MHz)             657       584       756
   buffer local margin (deg)             56.3      59.1      52.9
   buffer A G (mS)                      28.42     25.96     32.73
   1/(A G + gds8 + gds9) (Ohm)           34.0      37.1      29.6
   buffer loaded gain                   0.950     0.946     0.956
   supply current (mA)                  1.910     1.910     1.910
   slew, 10 to 90 % (V/us)               65.0      55.6      76.9
   offset, 3 sigma (mV)                  3.10      2.97      3.18
   input noise at 1 MHz (nV/rtHz)         9.4      10.8       7.7
   least saturation margin (V)          0.132     0.104     0.166
     at device                             M5        M5        M5

Four inputs differ from the first plan. The output current is 1.25 mA (50 units in M8 and M9) rather than 1.0 mA, because the error pair reaches a gm/Id of only 22.7 at tt and 20.8 at ss_hot, and its own gds loads the diode nodes. With 40 units the same command predicts an Rout of 49.8 Ohm at tt and 55.5 Ohm at ss_hot, which fails the specification's 50 Ohm. The cost is a supply current of 1.910 mA, 4.5 percent under the specification's 2 mA. The first-stage tail is 120 uA (24 units) rather than 125 uA, because the mirror arrays pair their fingers on shared drains and so need an even count in every branch. The mirror load M3/M4 and M6 use L = 1 um, because the mirror's offset referred through gm3/gm1 falls with 1/L. At that length the mirror still gives 2.85 mV of the 3.10 mV (3 sigma) at tt, and the pair gives 1.21 mV. The buffer's lag is 2.5 with its pole at 100 MHz (650 Ohm in series with 0.98 pF on each diode node), which keeps the local margin above 50 deg at ff_cold. With lag = 1.0 (no shaping) the same command predicts a local margin of only 26.5 deg to 29.8 deg, and the shaping moves the op amp's UGF by less than 4 MHz at any corner. The least saturation margin belongs to the first-stage tail M5, with 0.10 V at ss_hot.

Comparison with ngspice
-----------------------

Every sized device is run alone in ngspice at its hand VGS and VDS, and its current and gm are compared with the hand figures. A small deck of one error pair with an ideal 200 uA tail, its diodes with their lag networks, MN, MP and both output devices measures A G (the output current per volt at the input with OUT held at AC ground) and Rout (the output voltage for 1 A of AC into OUT, without load) at 1 MHz. The ratio of each device figure to its ngspice value, taken either way, must stay under 2, and that of each buffer figure under 1.5. A ratio of exactly 2 or 1.5 counts as a failure, so a doubled gm is caught. You can run the comparison with the following command.

.. code-block:: text

   python3 -m sg13blocks.analysis.versus

A run of that command gives these summary lines:

::

   tt: widest Id ratio 1.13 at MB2
   tt: widest gm ratio 0.90 at MB1
   tt: buffer ag hand 0.02842 ngspice 0.02322 ok
   tt: buffer rout hand 39.83 ngspice 40.57 ok
   ss_hot: widest Id ratio 1.11 at MB2
   ss_hot: widest gm ratio 0.91 at MB1
   ss_hot: buffer ag hand 0.02596 ngspice 0.02044 ok
   ss_hot: buffer rout hand 44.37 ngspice 45.94 ok
   ff_cold: widest Id ratio 1.13 at MB2
   ff_cold: widest gm ratio 0.88 at MB1
   ff_cold: buffer ag hand 0.03273 ngspice 0.02754 ok
   ff_cold: buffer rout hand 34.33 ngspice 34.42 ok
   0 figures off, where the ratio to ngspice must stay under 2 for a device and under 1.5 for the buffer

The budgeted A G, I_out (gm/Id)_A, is about 20 percent above the simulated one, because the error pair's gds and the diode's own conductance take part of its current. The nodal model holds both, so its Rout agrees with ngspice within 4 percent. The stage-level comparisons of gain, UGF and slew need the op amp netlist and are not made yet, so release1:analysis:versus_ngspice stays in signoff/pending.
