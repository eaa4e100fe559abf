# sg13blocks

sg13blocks is a Python library of layout primitives for the IHP SG13G2 process and of the analog blocks built from them. Every cell is a SPICE netlist rendered from a Jinja2 template and a layout drawn by Python that writes Magic Tcl. Magic runs that Tcl in batch with the kit's magicrc and writes the .mag and GDS. The first release is a buffered op amp that drives 2 kOhm || 2 pF from 1.2 V, and the second adds a 10 MHz gm-C biquad in front of it.

Sign-off is the machine's `signoff` command, configured in signoff/opamp.toml. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is listed in signoff/pending, and no release is cut while that list holds a row.

## Usage

You need only the first two commands on a fresh machine:

| Command | Does |
|---|---|
| `make` | builds every netlist and layout from source into build/ |
| `make test` | builds, runs pytest and the layout checks, runs `signoff run signoff/opamp.toml` whole and `make schematic-benches`, then runs the tests that read their output (marked `after_signoff`), and fails when any of them fails; each stage prints its time, and pytest its 15 slowest tests |
| `make schematic-benches` | runs the loop, rout, supply, buffer, noise and PSRR benches on the schematic at tt, ss_hot and ff_cold in one `signoff sim` into build/schematic_benches, for the comparison with the hand model |
| `make buffer` | runs the buffer bench at tt, ss_hot and ff_cold and prints its figures |
| `make tail-switch` | prints the output devices' currents at 0.2 V, 0.5 V and 0.8 V and the steered tail, and fails when an edge moves their sum by more than 30 percent |
| `make schematic-crossings` | runs the loop, supply, THD and rout benches on the schematic at the crossings that the design targets name, outside CI |
| `make noise` | runs the noise bench on the schematic at tt, ss_hot and ff_cold and prints the density with the shares of the input pair, the first-stage load and the rest |
| `make ports` | checks every built cell's origin, size and ports against the assembly rules, fails when one breaks them, and writes the port table of each cell into this README; `make checks` runs the same check without writing |
| `make matched` | compares each matched net's extracted capacitance with a hand figure of its drawn Metal1, Metal2 and Metal3, then compares the total extracted wiring capacitance of each matched net pair (DA and DB of the pairs, the bleeds' drains of mirror_nbias), all in the netlists of the last signoff run, and fails when a hand figure lies more than 20 percent off or a pair lies more than 2 percent apart; `make test` runs the pair comparison after signoff |
| `make mc` | runs the offset bench on 300 fixed-seed mismatch samples at tt on the schematic with a progress line every 50, prints the mean, sigma and mean plus and minus three sigma against the hand model, writes a histogram to build/mc/offset_histogram.png and the table into doc/hand_analysis.rst, and fails when the hand sigma lies more than 25 percent from the samples' or the mean plus or minus three sigma leaves 4 mV |

Each step prints the command that it runs. CI runs `.ci/run`, which installs the Python packages, calls `make test`, prints the time of each stage and ends by printing signoff/pending.

CI must end within 60 minutes on a machine of two cores. A clean clone of commit 4258cfd, run as `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, took these times, with the Python packages already installed (their install took 1 s) and other work on the machine's other cores:

| Stage | Time (s) |
|---|---|
| build (`make all`) | 28 |
| pytest | 127 |
| layout checks and the assembly rules | 3 |
| `signoff run`: lock, drc, lvs and pex (20, 15 and 21 s), beside spec | 56 |
| `signoff run`: spec, schematic items only | 430 |
| `signoff run`: faults, 6 entries | 216 |
| `make schematic-benches` | 70 |
| tests after signoff and the matched-net check | 4 |
| whole `.ci/run` | 879 |

The same run at commit bb97555, before the cells were drawn for assembly, took 894 s. Before the work that brought it here, a clean clone of commit 042e0f3 took 2530 s on two cores, 1161 s of it in pytest.

No transient runs twice in one CI run. Each of the slew, THD and ring-down decks keeps at most 5000 time points, pytest runs none of them on the op amp, the Monte Carlo in CI is the offset row's 30 samples, and the hand comparisons read the one schematic run of `make schematic-benches`.

To build one cell, give its name from designs/opamp.toml:

```
python3 -m sg13blocks.build --design designs/opamp.toml --out build pair_input
```

A design file with an unknown device, a finger count that ABBA can't split, a width or length under the kit's minimum or an unknown kit stops the build with `error:` and exit status 2, and nothing is written.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | DRC, LVS, extraction, benches and the lock of the specification |
| ngspice 45 | the process fit, the comparison of hand figures with simulation, and the tests that run them |
| Magic 8.3 | runs the generated Tcl and writes .mag and GDS |
| Netgen, KLayout, ngspice | called by `signoff` |
| Python 3.11 as `python3` | the library, with jinja2, numpy, scipy, sympy and pytest |
| klayout (Python module) | the geometry checks in sg13blocks/checks, through `klayout.db` |

The kit is ihp-sg13g2 under $PDK_ROOT (default /opt/pdk). The Makefile sets PDK=ihp-sg13g2. Every Python package that the plan names is served by PyPI, so none is replaced. The `klayout` package is installed in addition, because the checks import `klayout.db`.

## Cells

| Cell | Generator | Instance in the sign-off configuration |
|---|---|---|
| `pair` | differential pair in two rows, ABBA over BAAB, the lower row the upper one mirrored with A and B swapped, so the pair is common-centroid in both directions and each row end holds one outermost unit of A and one of B; two dummy fingers at each row end, shared source, inside a guard ring pair, A strapped and pinned on the left and B on the right; the n-well of a PMOS pair is tied to S or, with `well = "VDD"`, to a VDD port | `pair_input`: sg13_lv_pmos, 16 fingers of 5/0.5 um per device (M1/M2), n-well on S; `pair_error`: sg13_lv_pmos, 12 fingers of 5/0.13 um per device (MA1/MA2), n-well on VDD; `pair_nerror`: sg13_lv_nmos, 8 fingers of 5/0.13 um per device (MA5/MA6) |
| `mirror` | ratioed mirror array of unit fingers, two fingers on each shared drain, two dummies at each row end, diode branch tied to G on Metal3, inside a guard ring pair. When every branch has a multiple of 4 fingers, the array has two rows, the lower one the upper turned by 180 degrees, so each branch has its centroid at the array's centre, and the upper row ends in two different branches. Otherwise it is one mirror-symmetric row, and where that row starts and ends in one branch, two trades of units that keep every centroid give it ends of two branches; a row that can't be split so stops the build. With `matched` naming two branches of equal fingers (the bleeds MBL3 and MBL4 of `mirror_nbias`), the lower row is the upper one mirrored with the two swapped, and their straps trade places between the left and the right end, so that both drains see the same wiring. A single branch without a diode draws one device | `mirror_bias`: sg13_lv_pmos 3/0.5 um fingers, MB3 (diode) 4, M5 32, beside the input pair; `bias_second`: the same fingers, M7 48, beside the second stage; `bias_error`: the same fingers, MAT 18, beside the error pair; `mirror_aux`: the same fingers without a diode, MTB 2, MRB 2; `mirror_load`: sg13_lv_nmos 1.75/0.9 um, M3 (diode) 12, M4 12; `mirror_nbias`: sg13_lv_nmos 1/0.5 um, MB1 (diode) 8, MB2 8, MBL3 12, MBL4 12; `cascode_ref` and `cascode_copy`: sg13_lv_nmos 1/0.5 um, MC1 4 and MC2 4; `stage_second`: sg13_lv_nmos 2/0.35 um, M6 28; `mirror_sink`: sg13_lv_nmos 1/0.13 um, MA3 (diode) 8, M9 148; `mirror_copy`: the same fingers, MA4 (diode) 4, MN 4; `mirror_source`: sg13_lv_pmos 2/0.2 um, MP (diode) 8, M8 148; `mirror_ntail`: sg13_lv_nmos 1/0.5 um, MTD (diode) 8, MNT 64; `tail_switch`: sg13_lv_nmos 1/0.5 um, MSW 16; `switch_ref`: sg13_lv_nmos 1/2 um, MR 2; `mirror_fold`: sg13_lv_pmos 2/0.5 um, MA7 (diode) 4, MA8 4; `mirror_steer`: the same fingers, MS1 (diode) 16, MS2 16 |
| `capacitor` | cap_cmim array of square units in parallel, filled row by row from the lower left, with no dummy unit, since the capacitor is one device; the Metal5 bottom plate (MINUS) lies only under the units, 0.6 um beyond them; top plate (PLUS) named first | `cap_cc`: 23 units of 7.07 x 7.07 um, 1.750 pF at cap_typ for the sizing's Cc of 1.75 pF; `cap_lag`: 48 units, 3.653 pF for the sizing's 3.652 pF |
| `resistor` | rppd segments in series with 'bar 0' contacts, one dummy segment at each end, inside a P+ substrate ring, EXTBlock added to the GDS with klayout.db | `res_rz`: one segment of 2 x 4.85 um, 662 Ohm at res_typ for the sizing's Rz of 663 Ohm; `res_lag`: one segment of 2 x 3.25 um, 455 Ohm for the sizing's 455 Ohm |
| `guard_ring` | a closed N+ n-well ring and a closed P+ substrate ring around a box, grown onto the routing pitch, the inner ring pinned on Metal2 at the left and the outer ring at the bottom | run through `signoff` inside `pair_input` |

Every size in the table comes from the sizing of designs/opamp.toml, and the figures are those of the committed inputs.

In the `signoff run signoff/opamp.toml` that `make test` runs, every instance listed above passes DRC, LVS and extraction. That run ends `SIGNOFF OPEN`, because the op amp has no layout yet and its binding rows are met only on the schematic, so no cell is signed off.

The n-well junction of a PMOS pair to the substrate does not appear in the extracted netlist, because the kit's extraction rules give the n-well no capacitance. The row `release1:cell:assembly` in signoff/pending holds what was seen, and stays until the stand-in junction is in the netlist that the benches run.

The PMOS sources copied from MB3 are split by destination, so that no row carries the drains of two blocks. `mirror_bias`, `bias_second` and `bias_error` share only the gate line pb, and each lies beside the block that it feeds.

The standalone `guard_ring` cell is built and tested by pytest, but it is not listed for `signoff`. Its schematic holds no device, and `signoff` LVS stops it with "the schematic holds no device". The rings are therefore run through DRC, LVS and extraction inside `pair_input`, whose layout contains both, and the structure check of `make checks` runs on the standalone ring. The row `release1:cell:guard_ring` in signoff/pending keeps this open.

### Ports of `pair_input`

| Port | Net |
|---|---|
| GA, GB | gates of A and B, on Metal2 at the left and the right side |
| DA, DB | drains of A and B, on Metal3 at the left and the right side, on the cell's horizontal centre line |
| S | shared source, n-well and inner N+ ring, on Metal2 at the left side |
| VSS | outer P+ substrate ring |

An NMOS pair puts a P+ ring (VSS) inside and an N+ ring (VDD) outside, so it has the port VDD in addition.

### Ports of a mirror

| Port | Net |
|---|---|
| G | common gate, and the drain of the diode branch, on Metal2 at the left side |
| S | common source, on Metal2 at the left side; for PMOS also the n-well and the inner N+ ring |
| D*branch* | drain of each other branch (DM5 in `mirror_bias`, DM4 in `mirror_load`), or of the only branch of a single-device cell (DMC1, DMC2, DM6, DM7, DMAT), on Metal2 at the left side |
| VSS | P+ substrate ring (outer for PMOS, inner for NMOS) |
| VDD | outer N+ ring of an NMOS mirror |

### Ports of `cap_cc` and `res_rz`

| Cell | Port | Net |
|---|---|---|
| `cap_cc` | PLUS | top plates of the active units, joined on TopMetal1 and brought out on TopMetal2 to a via stack left of the array, pinned on Metal3 at the bottom side |
| `cap_cc` | MINUS | bottom plate on Metal5, under the units only, with a tab at the lower right down to a Metal3 pin at the bottom side |
| `res_rz` | P, N | ends of the series chain, on Metal2 at the bottom and the top side |
| `res_rz` | VSS | P+ substrate ring and the dummy segments |

### Ports at the cell boundary

The assembly of the op amp needs every cell with its origin at the lower left and every signal port on Metal2 or Metal3 within 1 um of its boundary, matched ports (DA and DB, GA and GB) mirror-symmetric about its centre line, and its width and height whole multiples of the 0.48 um routing pitch; supply ports are the rings, which abut. `make ports` checks every built cell against these rules, fails while one breaks them, and writes the table below from the GDS and each cell's record: each port's label layer, the nearest side of the cell and its distance from that side, and the cell's width, height and area. Every cell keeps the rules, and `make matched` finds every matched pair within 2 percent.

<!-- ports begin generated by python3 -m sg13blocks.checks.ports --readme, do not edit -->

pair_input: 27.36 um x 24.00 um, 656.6 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| GA | Metal2 | left | 0.20 um |
| GB | Metal2 | right | 0.20 um |
| DA | Metal3 | left | 0.20 um |
| DB | Metal3 | right | 0.20 um |
| S | Metal2 | left | 0.20 um |
| VSS | Metal1 | bottom | 0.23 um |

mirror_bias: 31.68 um x 19.20 um, 608.3 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| G | Metal2 | left | 0.20 um |
| S | Metal2 | left | 0.20 um |
| DM5 | Metal2 | left | 0.20 um |
| VSS | Metal1 | bottom | 0.23 um |

mirror_load: 33.12 um x 17.28 um, 572.3 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| G | Metal2 | left | 0.20 um |
| S | Metal2 | left | 0.20 um |
| DM4 | Metal2 | left | 0.20 um |
| VSS | Metal1 | bottom | 1.38 um |
| VDD | Metal1 | bottom | 0.44 um |

cap_cc: 48.96 um x 43.20 um, 2115.1 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| PLUS | Metal3 | bottom | 0.20 um |
| MINUS | Metal3 | bottom | 0.20 um |

res_rz: 10.56 um x 8.64 um, 91.2 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| P | Metal2 | bottom | 0.20 um |
| N | Metal2 | top | 0.20 um |
| VSS | Metal1 | bottom | 0.23 um |

guard_ring: 48.96 um x 14.88 um, 728.5 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| WELL | Metal2 | left | 0.20 um |
| SUB | Metal2 | bottom | 0.20 um |

mirror_nbias: 36.48 um x 19.68 um, 717.9 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| G | Metal2 | left | 0.20 um |
| S | Metal2 | left | 0.20 um |
| DMB2 | Metal2 | left | 0.20 um |
| DMBL3 | Metal2 | left | 0.20 um |
| DMBL4 | Metal2 | left | 0.20 um |
| VSS | Metal1 | bottom | 1.38 um |
| VDD | Metal1 | bottom | 0.44 um |

cascode_ref: 13.92 um x 9.12 um, 127.0 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| G | Metal2 | left | 0.20 um |
| S | Metal2 | left | 0.20 um |
| DMC1 | Metal2 | left | 0.20 um |
| VSS | Metal1 | bottom | 1.38 um |
| VDD | Metal1 | bottom | 0.44 um |

cascode_copy: 13.92 um x 9.12 um, 127.0 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| G | Metal2 | left | 0.20 um |
| S | Metal2 | left | 0.20 um |
| DMC2 | Metal2 | left | 0.20 um |
| VSS | Metal1 | bottom | 1.38 um |
| VDD | Metal1 | bottom | 0.44 um |

stage_second: 31.20 um x 10.08 um, 314.5 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| G | Metal2 | left | 0.20 um |
| S | Metal2 | left | 0.20 um |
| DM6 | Metal2 | left | 0.20 um |
| VSS | Metal1 | bottom | 1.38 um |
| VDD | Metal1 | bottom | 0.44 um |

pair_error: 17.76 um x 24.00 um, 426.2 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| GA | Metal2 | left | 0.20 um |
| GB | Metal2 | right | 0.20 um |
| DA | Metal3 | left | 0.20 um |
| DB | Metal3 | right | 0.20 um |
| S | Metal2 | left | 0.20 um |
| VDD | Metal1 | bottom | 1.17 um |
| VSS | Metal1 | bottom | 0.23 um |

mirror_sink: 57.12 um x 15.84 um, 904.8 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| G | Metal2 | left | 0.20 um |
| S | Metal2 | left | 0.20 um |
| DM9 | Metal2 | left | 0.20 um |
| VSS | Metal1 | bottom | 1.38 um |
| VDD | Metal1 | bottom | 0.44 um |

mirror_copy: 16.32 um x 15.84 um, 258.5 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| G | Metal2 | left | 0.20 um |
| S | Metal2 | left | 0.20 um |
| DMN | Metal2 | left | 0.20 um |
| VSS | Metal1 | bottom | 1.38 um |
| VDD | Metal1 | bottom | 0.44 um |

mirror_source: 62.40 um x 17.28 um, 1078.3 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| G | Metal2 | left | 0.20 um |
| S | Metal2 | left | 0.20 um |
| DM8 | Metal2 | left | 0.20 um |
| VSS | Metal1 | bottom | 0.23 um |

res_lag: 10.56 um x 6.72 um, 71.0 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| P | Metal2 | bottom | 0.20 um |
| N | Metal2 | top | 0.20 um |
| VSS | Metal1 | bottom | 0.23 um |

cap_lag: 65.76 um x 60.48 um, 3977.2 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| PLUS | Metal3 | bottom | 0.20 um |
| MINUS | Metal3 | bottom | 0.20 um |

mirror_aux: 13.44 um x 11.52 um, 154.8 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| G | Metal2 | left | 0.20 um |
| S | Metal2 | left | 0.20 um |
| DMTB | Metal2 | left | 0.20 um |
| DMRB | Metal2 | left | 0.20 um |
| VSS | Metal1 | bottom | 0.23 um |

pair_nerror: 15.84 um x 24.48 um, 387.8 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| GA | Metal2 | left | 0.20 um |
| GB | Metal2 | right | 0.20 um |
| DA | Metal3 | left | 0.20 um |
| DB | Metal3 | right | 0.20 um |
| S | Metal2 | left | 0.20 um |
| VSS | Metal1 | bottom | 1.38 um |
| VDD | Metal1 | bottom | 0.44 um |

mirror_ntail: 48.48 um x 15.84 um, 767.9 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| G | Metal2 | left | 0.20 um |
| S | Metal2 | left | 0.20 um |
| DMNT | Metal2 | left | 0.20 um |
| VSS | Metal1 | bottom | 1.38 um |
| VDD | Metal1 | bottom | 0.44 um |

tail_switch: 24.96 um x 9.12 um, 227.6 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| G | Metal2 | left | 0.20 um |
| S | Metal2 | left | 0.20 um |
| DMSW | Metal2 | left | 0.20 um |
| VSS | Metal1 | bottom | 1.38 um |
| VDD | Metal1 | bottom | 0.44 um |

switch_ref: 21.12 um x 9.12 um, 192.6 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| G | Metal2 | left | 0.20 um |
| S | Metal2 | left | 0.20 um |
| DMR | Metal2 | left | 0.20 um |
| VSS | Metal1 | bottom | 1.38 um |
| VDD | Metal1 | bottom | 0.44 um |

mirror_steer: 29.76 um x 17.28 um, 514.3 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| G | Metal2 | left | 0.20 um |
| S | Metal2 | left | 0.20 um |
| DMS2 | Metal2 | left | 0.20 um |
| VSS | Metal1 | bottom | 0.23 um |

mirror_fold: 18.72 um x 17.28 um, 323.5 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| G | Metal2 | left | 0.20 um |
| S | Metal2 | left | 0.20 um |
| DMA8 | Metal2 | left | 0.20 um |
| VSS | Metal1 | bottom | 0.23 um |

bias_second: 53.76 um x 10.56 um, 567.7 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| G | Metal2 | left | 0.20 um |
| S | Metal2 | left | 0.20 um |
| DM7 | Metal2 | left | 0.20 um |
| VSS | Metal1 | bottom | 0.23 um |

bias_error: 26.40 um x 10.56 um, 278.8 um2

| Port | Layer | Side | From the side |
|---|---|---|---|
| G | Metal2 | left | 0.20 um |
| S | Metal2 | left | 0.20 um |
| DMAT | Metal2 | left | 0.20 um |
| VSS | Metal1 | bottom | 0.23 um |

<!-- ports end -->

A capacitor target that whole units can't meet within 5 percent, or a resistor target that whole segments can't meet within 10 percent, stops the build with `error:`. Change the unit side or the segment length in designs/opamp.toml, never the sizing's value.

## The op amp

The op amp is a PMOS-input Miller two-stage amplifier followed by a shunt-feedback output buffer. `make` renders sg13blocks/netlist/templates/opamp.spice.j2 to build/netlist/opamp.spice, after the cells, and stops with `error:` unless every line of `.subckt opamp` is an instance of a cell of designs/opamp.toml with the cell's own number of ports and no parameter. No kit device sits at its top level, and the two lag networks are two instances each of `res_lag` and `cap_lag`, one on MA3's node with its capacitor to VSS and one on MP's node with its capacitor to VDD.

The buffer's error amplifier is complementary. The PMOS pair MA1/MA2 (its n-well on VDD) feeds the NMOS diodes MA3 and MA4 beside the bleeds MBL3 and MBL4. The NMOS pair MA5/MA6 runs on its own tail MNT, copied from IBIAS through MTB and the diode MTD. MA5 pulls directly on the PMOS diode MP that drives M8, and MA6 reaches MA3's node through the PMOS fold MA7/MA8, so both pairs drive the output in phase. The NMOS pair carries the top of the output range, where the PMOS pair's tail runs out of headroom. Near the bottom of the range the NMOS pair turns off, and the tail switch MSW, whose gate sits on the small reference diode MR, takes the NMOS tail and the PMOS mirror MS1/MS2 steers it into the PMOS pair's tail. Because MA4 and MN, MA7 and MA8 and MS1 and MS2 are each copied 1:1, the diodes keep their current whichever pair conducts.

| Port | Net |
|---|---|
| INP | non-inverting input |
| INN | inverting input |
| OUT | output, the drains of M8 and M9 |
| SENSE | gate of MA2, the input of the buffer's error amplifier; tie it to OUT at the load |
| IBIAS | bias input, a 20 uA current sunk by the block |
| VDD | supply, 1.2 V |
| VSS | ground |

The specification's rows name the load and the supply but no output level. The benches of the binding rows hold OUT at the 0.5 V quiescent point, where the schematic meets every binding row (doc/hand_analysis.rst, Whole op amp against its benches). Toward either end of the 0.2 V to 0.8 V range the UGF falls, toward 0.2 V the open-loop gain falls as well, and some rows fail there. With OUT at 0.8 V the first stage's PMOS input pair runs out of headroom, so the UGF falls below 60 MHz at tt and ss_hot. With OUT at 0.2 V the gain falls below 45 dB and the UGF below 60 MHz at ss_hot, and the gain at tt keeps only 0.1 dB of room. No bench measures Rout away from 0.5 V. The hand model puts it above 50 Ohm at 0.8 V at every corner and at 0.2 V at ss_hot, but it takes the PMOS error pair as fully off at 0.8 V, so it is pessimistic there. The op amp has no layout yet, so these are schematic figures, and extraction will take margin from them. The gain and UGF below come from the schematic loop runs of the rows pm_low and pm_high in `signoff run signoff/opamp.toml`, in a clean-clone CI run of commit 5d016f8, and the Rout figures from the sizing report (doc/hand_analysis.rst, Sizing).

| Figure | Specification's limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| gain at 0.2 V (dB) | at least 45 | 45.1 | 42.3 | 47.5 |
| gain at 0.8 V (dB) | at least 45 | 55.9 | 54.4 | 57.8 |
| UGF at 0.2 V (MHz) | at least 60 | 77.0 | 57.8 | 109.0 |
| UGF at 0.8 V (MHz) | at least 60 | 39.9 | 28.9 | 63.3 |
| Rout at 1 MHz at 0.2 V, hand model (Ohm) | at most 50 | 46.5 | 53.0 | 38.7 |
| Rout at 1 MHz at 0.8 V, hand model (Ohm) | at most 50 | 63.2 | 71.9 | 53.4 |

SENSE is a port of its own so that the wiring from the output devices to the pin lies inside the buffer's local loop. Every bench ties it to OUT at the OUT pin. IBIAS sits two gate-source voltages above VSS, because the cascode MC1 is stacked on the diode MB1, so the source that feeds it must keep working a little below VDD.

### Benches

The benches under benches/ are plain ngspice decks that signoff runs at every corner. Until the op amp has a layout, signoff holds its schematic to each binding row as the item ROW/schematic, and the extracted items stay in signoff/pending.

| Bench | Circuit | Prints |
|---|---|---|
| loop.sp | unity-gain follower, Tian probe between OUT and INN, 1 Hz to 30 GHz | gain_db, ugf_mhz, pm_deg (negative for an unstable loop), gm_db, peak_db |
| rout.sp | outer loop closed at DC only, 1 A of AC into OUT, load removed | rout_ohm at 1 MHz |
| supply.sp | operating point of the follower | idd_ma, IBIAS included |
| ringdown.sp | follower, 50 uA step into OUT rising at 1 ns and falling at 26 ns, 11 ps steps to 51 ns | ratio, residual_uv |
| buffer.sp | outer loop closed at DC only, Tian probe between OUT and SENSE, then a DC sweep of the follower from 0.1 V to 0.9 V | pm_deg, bw_mhz, window_low_v, window_high_v |
| slew.sp | follower, input stepped from 0.2 V to 0.6 V at 10 ns and back at 110 ns with 10 ps edges, 42 ps steps to 200 ns | rise_vus, fall_vus, 10 to 90 percent of OUT's own settled levels |
| thd.sp | inverting amplifier of gain -1 (20 kOhm and 20 kOhm), 0.6 Vpp at OUT at 1 MHz, five periods in 2 ns steps | thd_db from ngspice's fourier over the last period, thd_fft_db from its post |
| offset.sp | operating point of the follower at 0.5 V, one mismatch sample a run; the offset row runs it on 30 fixed seeds | vos_mv, OUT minus INP |
| psrr.sp | follower, 1 V of AC on VDD at 1 MHz; the bias reference IBIAS is an ideal current source, so the figure holds no coupling through the user's bias generator | psrr_db, minus 20 log of OUT over VDD |
| noise.sp | follower, .noise from the input source to OUT at 1 MHz | vn_nv, input-referred |
| noise_shares.sp | the same noise run, with every device's contribution written for its post; `make noise` alone runs it, on the schematic | vn_nv, share_pair_pct, share_load_pct, share_rest_pct |

Each bench loads OUT with 2 kOhm || 2 pF returned to VCM = 0.5 V and draws IBIAS from VDD. Every bench but buffer.sp ties SENSE to OUT, and thd.sp holds INP at 0.5 V. The follower's input is the parameter `level`, 0.5 V unless a row sets it, and the rows pm_low, pm_high, ring_low and ring_high run loop.sp and ringdown.sp again with it at 0.2 V and 0.8 V. Each transient deck takes at most 5000 of its largest time steps, so that CI keeps to its time. A test of tests/test_benches.py reads their tran lines, and `test_transient_runs_take_at_most_5000_points` reads the points that ngspice took in every transient run of the signoff run, edge points included; doc/hand_analysis.rst holds their figures against the longer runs they replaced.

The ring-down and buffer decks write their waveforms to files in the run folder, and `python3 -m sg13blocks.post ringdown` or `buffer`, which signoff runs after each deck, prints the figures. The THD deck also writes OUT, and `python3 -m sg13blocks.post thd` computes its THD with numpy and fails when that lies more than 1 dB from ngspice's. The loop deck writes its loop gain T, and `python3 -m sg13blocks.post loop` prints the gain margin gm_db, the least -|T| in dB where T crosses the negative real axis (or -|T| at 30 GHz with a `note:` line when it never does), and the peaking peak_db, the largest |T/(1 + T)| from 1 MHz to 10 GHz. An edge's window runs from the step's half-swing to the last sample before the next edge's ramp moves the step current by 1 percent of the step. The ring-down ratio is the second extremum over the first, both taken about the value at the end of the edge's window, and the residual is the peak-to-peak of OUT over the last 10 ns of that window. An output that still swings over those 10 ns by half its whole swing has not rung down, and its ratio is the larger of that and the second swing between turning points over the first, so that an oscillation that does not decay reads 1 or more. Both are the worse of the two edges. The buffer's window is the span around 0.5 V over which OUT stays within 10 mV of the input, and bw_mhz is the 3 dB bandwidth of loop/(1 + loop). Besides the specification's rows, signoff/opamp.toml holds the project's own rows on these benches.

| Row | Figure | Limit |
|---|---|---|
| ringdown_ratio | ringdown.ratio | at most 0.5 |
| ringdown_residual | ringdown.residual_uv | at most 50 uV |
| buffer_pm | buffer.pm_deg | at least 50 deg |
| pm_low, pm_high | loop.pm_deg at 0.2 V and 0.8 V | at least 55 deg |
| ring_low, ring_high | ringdown.ratio at 0.2 V and 0.8 V | at most 0.5 |
| gain_margin, gain_margin_low, gain_margin_high | loop.gm_db at 0.5 V, 0.2 V and 0.8 V | at least 8 dB |
| window_low (stretch) | buffer.window_low_v | at most 0.2 V |
| window_high (stretch) | buffer.window_high_v | at least 0.8 V |

`make buffer` runs the buffer bench at the three corners and prints one line a figure, such as `tt.pm_deg = 54.7`.

The schematic must meet design targets inside the specification's limits, so that extraction has room: gain at least 50 dB, UGF at least 66 MHz, phase margin at least 60 deg, Rout at most 45 Ohm, idd at most 1.85 mA, a buffer margin of at least 50 deg and a ring-down ratio of at most 0.3 with a residual of at most 50 uV at tt, ss_hot and ff_cold, and idd at most 1.90 mA at ff, 85 C, 1.26 V with bcs passives. The phase margin must be at least 62 deg at ss, 85 C, 1.2 V with bcs passives at 0.2 V, 0.5 V and 0.8 V. THD must be at most -53 dB and the slew at least 45 V/us on both edges at the three corners, and the THD at most -50 dB at ss, -40 C, 1.14 V with wcs passives. The gain margin must be at least 10 dB at the three corners with the follower at 0.2 V, 0.5 V and 0.8 V, and at least 8 dB at ff, -40 C, 1.2 V with wcs passives. With the follower at 0.2 V and at 0.8 V the targets are a phase margin of at least 60 deg and the same ring-down, and the window must reach from 0.15 V or below to 0.85 V or above. The offset's mean plus and minus three sigma over 300 mismatch samples must lie inside 4 mV at tt, the noise must be at most 12 nV/rtHz and the PSRR at least 40 dB at the three corners. doc/hand_analysis.rst holds the figures. You can run one bench while designing, for example the supply at that last point:

```
signoff sim signoff/opamp.toml supply --corner ff_cold --schematic --at temp=85 --at vdd=1.26
```

## Layout

| Folder | Holds |
|---|---|
| sg13blocks/analysis | lecture examples, process fit and its tables, sizing, comparison with ngspice |
| sg13blocks/layout | rule values, the Tcl writer and one generator per cell |
| sg13blocks/netlist | Jinja2 templates and the renderer |
| sg13blocks/checks | geometry checks on what a generator drew |
| designs | design inputs, one TOML file per block |
| signoff | opamp.toml, the copy of the locked limits, pending |
| doc | design review table, hand analysis |
| tests | pytest, with cases/ for the inputs that the project writes |

## Layout checks

RC extraction sees neither a guard ring nor a dummy, and two of the kit's rules are measured by the project itself, so sg13blocks/checks holds four checks of its own, besides the assembly checks `ports` and `matched`. pytest runs each of the four on every cell that CI builds, `make checks` runs the GDS checks and `ports` on the cells in build/layout, and `make test` runs `matched` after signoff.

| Check | Reads | Fails when |
|---|---|---|
| `geometry` | the generator's record, build/layout/CELL.json | the gate centroids of A and B, over both rows, are more than 1 nm apart or their gate areas differ, a branch has the wrong unit count, a row end holds other than the drawn number of dummies (two in a pair or a mirror), the outermost active units of every row of a pair, or of a mirror with more than one branch, belong to one device, a ring is open or missing, a MIM array misses a unit or holds a dummy, or the record lacks its kind (pair, mirror, capacitor, resistor, guard_ring) or a key that its kind needs |
| `structure` | the GDS, with the record beside it | a MOS device lacks a closed P+ substrate ring or a closed N+ well ring around it, an rppd body lacks a closed P+ ring, fewer rings are closed than the generator drew, a row of gates does not start and end in the drawn number of dummies, the outermost active gates of every row of a pair, or of a mirror with more than one branch, drain into one net, a MIM array misses a unit, has a unit with both plates on one net or holds fewer units than the generator drew, the record lacks its kind or a key that its kind needs, or the devices in the GDS are not those that the record's kind draws |
| `latchup` | the GDS | some part of an N+ area outside a well lies more than 20 um from a substrate tie (LU.b), or the cell holds no Activ, so nothing was measured |
| `wide_metal` | the GDS | a space beside a wide line is under the wide-metal spacing rule of its layer |
| `ports` | the GDS, with the record beside it | the origin is off the lower left, the width or height is not a whole number of 0.48 um pitches, a signal port is off Metal2 and Metal3 or more than 1 um inside the boundary, or DA and DB, or GA and GB, are not mirror-symmetric within 10 nm |
| `matched` | the extracted netlists of the last signoff run | the total capacitance of one net of a matched pair exceeds the other's by more than 2 percent |

The structure check finds a dummy by its connections, not by its place: a gate whose poly is tied to the diffusion on both of its sides. It extracts the nets of diffusion, poly and every metal with klayout.db, so it needs no label. The rppd dummies of `res_rz` are checked in the record only.

Every GDS check takes one or more GDS files and prints a line per cell, for example:

```
python3 -m sg13blocks.checks.structure build/layout/pair_input.gds
```

A missing or unreadable GDS, a cell that is not in it, and a missing generator record make a check fail, never pass.

A cell with Activ but without any N+ outside a well (every PMOS cell, both resistors and `guard_ring`) prints that LU.b has nothing to tie, and the eleven NMOS cells are measured (at most 7.28 um, in `mirror_nbias`, in a `make checks` run of the design of this commit). A cell with no Activ at all fails, because nothing was measured. `cap_cc` and `cap_lag` are such cells, with no N+ of their own to tie, so `make checks` leaves them out of the LU.b run. A layer that holds no shape in a cell prints `no shapes` for its wide-metal rules, but a cell with no shape on any of Metal1 to Metal5 or TopMetal2 fails, because nothing was measured. LU.b is measured by bisecting on the radius of a 256-sided polygon inscribed in the circle, so the reported distance is never short of the true one and is at most 4 nm long at 20 um.

Two planted faults in signoff/opamp.toml guard the structure check. Each is a patch under tests/faults that removes a part from a copy of the project (the outer guard ring, or the pair's dummy fingers), and `signoff run` requires the structure check to report it. Two more act on the design input of the op amp, so that they still act once the op amp has a layout. `halve_output_w` halves both output transistors in designs/opamp.toml and must fail the rout row, and `delete_cc` leaves Cc out of the netlist template and must fail the pm row. The fault that makes the buffer's local loop unstable is not built yet (see signoff/pending).

### Capacitance of the matched nets

`make matched` reads the extracted netlists of the last `signoff run` in build/signoff/opamp/netlists. The matched-net check (`sg13blocks.checks.matched`) adds up the C lines of every piece of a net and fails a pair whose totals lie more than 2 percent apart. Before it, the wiring check (`sg13blocks.checks.wiring`) compares each of those totals with a hand figure of the net's drawn Metal1, Metal2 and Metal3, so that a netlist read at the wrong scale or on the wrong net is caught. It finds the net with klayout.db by connectivity from its label in build/layout/CELL.gds, and it reads its coefficients at run time from the extract section of the kit's Magic tech file ($PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech and the file that it includes). It takes the default style and variant, `ngspice()`, which the sign-off extraction uses, in the units that the section states (`units microns`, aF/um^2 and aF/um).

| Term of each layer | Coefficient | Taken over |
|---|---|---|
| area | `defaultoverlap` to the conductor below, else `defaultareacap` | the area over another net's Metal1, poly or diffusion, else over the substrate or well |
| fringe | `defaultsideoverlap` to the conductor below, else `defaultperimeter` | the edge length over another net's Metal1, poly or diffusion, else over the substrate or well |
| sidewall | `defaultsidewall` c and offset, as c L / (s + offset) | the run L facing the nearest shape of another net on the same layer at s, within `sidehalo` (8 um) |

Area and edges over the net's own conductor (a drain strap over its own diffusion, or Metal2 over its own Metal1) carry nothing. The check fails when a hand figure lies more than 20 percent above or below the extracted total, and when the tech file, one of its rules for Metal1 to Metal3, the GDS, the label or the netlist is missing or unreadable. It also fails when the net reaches Metal4 or above or has a non-Manhattan edge, which the hand figure does not cover, and when the netlist is older than the GDS, so you must rerun `signoff run` after `make`.

The 20 percent bound alone can't tell two nets apart whose totals lie closer than that. The check therefore also fails a pair whose hand figures order the two nets otherwise than their extracted totals do, once those totals lie more than 10 percent apart. The hand figure errs by nearly the same fraction on both nets of a pair, so only the part of its error that differs between them can reverse the order. In the one-row cells of commit bf68bcc that part was at most 9.2 percent over the four pairs, and DA and DB of `pair_input` lay 13 percent apart, so a swap of the two failed. The two-row `pair_input` puts them within 0.01 percent, so a swap of DA and DB can no longer show, and `test_swapped_drains_fail` in tests/test_wiring.py stands as a listed miss (a strict expected failure). `test_da_against_the_tail_net_fails` holds DA's hand figure against the total of S, 2.5 times larger, and requires the check to fail.

The figures below come from `make test` followed by `make matched`, at commit 8457fee, on the cells drawn for assembly.

| Cell | Net | Hand (fF) | Extracted (fF) | Ratio |
|---|---|---|---|---|
| `pair_input` | DA | 18.67 | 18.68 | 1.000 |
| `pair_input` | DB | 18.67 | 18.68 | 1.000 |
| `pair_error` | DA | 18.89 | 17.97 | 1.051 |
| `pair_error` | DB | 19.07 | 18.07 | 1.055 |
| `pair_nerror` | DA | 14.07 | 13.35 | 1.053 |
| `pair_nerror` | DB | 14.07 | 13.35 | 1.054 |
| `mirror_nbias` | DMBL3 | 28.81 | 25.55 | 1.128 |
| `mirror_nbias` | DMBL4 | 28.74 | 25.49 | 1.128 |

The hand figure leaves out three parts of the extraction and overstates a fourth. For DA of the one-row `pair_input` of commit bf68bcc, their sizes came from the extracted coupling to each net, set against a one-off split of the hand figure by neighbouring net that the check does not print. They were not split again for the two-row cells:

| Part | Hand figure | Size for DA |
|---|---|---|
| fringe of the drain straps to the gate poly beside them, 0.08 um beyond the strap over DA's own diffusion | left out | 1.64 fF to GA in the extraction, 0.02 fF by hand (11 percent of the total) |
| coupling from other nets' layers above (the Metal2 bus of S crosses DA's straps) | left out | 0.29 fF by the kit's Metal2-over-Metal1 rules (2 percent) |
| via and contact areas | left out | none, because the cuts lie inside the metal and Magic gives them no capacitance of their own |
| fringe of an edge that faces a neighbour, which Magic partly shields | counted in full beside the sidewall term | 11.98 fF by hand to S and the well, against 10.17 fF extracted to S and VSS (12 percent over) |

For DA of the one-row pair these nearly cancelled. The test reads a netlist that `signoff extract signoff/opamp.toml pair_input` writes into a temporary folder from build/layout, so it fails when the GDS or `signoff` is missing. That netlist was identical to the one of the sign-off run at bf68bcc, on the one-row cells. To check one net, give the cell and the net:

```
python3 -m sg13blocks.checks.wiring pair_input DA
```

## Hand analysis

Every size comes from the sizing inputs in designs/opamp.toml, through `sg13blocks.analysis.sizing`. The cell `pair_input` names its device (`size = "M1"`) instead of giving fingers, so you can retune the pair only by changing those inputs. doc/hand_analysis.rst shows the reports and explains the numbers.

| Command | Prints or writes |
|---|---|
| `make analysis` | the lecture examples, the sizing report, each device and the buffer against ngspice, then the whole op amp's hand figures against the run of `make schematic-benches`, whose table it writes into doc/hand_analysis.rst |
| `make process` | regenerates the process fit tables and the noise fit of the first stage under sg13blocks/analysis/data (runs ngspice) |
