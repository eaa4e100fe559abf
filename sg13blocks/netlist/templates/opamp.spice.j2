* {{ generated }}
* {{ name }}: Miller two-stage op amp with a shunt-feedback output buffer
.subckt {{ name }} INP INN OUT SENSE IBIAS VDD VSS

* Bias: IBIAS into a cascoded NMOS diode, copied once into the PMOS diode
Xcascode_ref IBIAS nb IBIAS VSS VDD cascode_ref
Xnbias nb VSS cb d3 d4 VSS VDD mirror_nbias
Xcascode_copy IBIAS cb pb VSS VDD cascode_copy
Xbias pb VDD tail VSS mirror_bias
Xbias_second pb VDD v2 VSS bias_second
Xbias_error pb VDD taila VSS bias_error
Xaux pb VDD nt vr VSS mirror_aux

* First stage: PMOS pair into an NMOS mirror
Xpair INN INP m v1 tail VSS pair_input
Xload m VSS v1 VSS VDD mirror_load

* Second stage with Miller compensation
Xsecond v1 VSS v2 VSS VDD stage_second
Xrz v1 x VSS res_rz
Xcc x v2 cap_cc

* Buffer error amplifier: a PMOS pair into the diodes beside the bleeds, and an NMOS pair
* whose amplifier side pulls on MP and whose sense side folds into MA3's node
Xerror v2 SENSE d3 d4 taila VDD VSS pair_error
Xnerror v2 SENSE p q sn VSS VDD pair_nerror
Xntail nt VSS sn VSS VDD mirror_ntail
Xfold q VDD d3 VSS mirror_fold
Xsink d3 VSS OUT VSS VDD mirror_sink
Xcopy d4 VSS p VSS VDD mirror_copy
Xsource p VDD OUT VSS mirror_source

* Tail switch: near the bottom of the range MSW takes the NMOS tail, and MS1/MS2 steer it
* into the PMOS tail, so the diodes keep their current
Xref vr VSS vr VSS VDD switch_ref
Xswitch vr sn w VSS VDD tail_switch
Xsteer w VDD taila VSS mirror_steer

* Lag networks on the diode nodes that drive the output devices
Xlag_r3 d3 l3 VSS res_lag
Xlag_c3 l3 VSS cap_lag
Xlag_rp p lp VSS res_lag
Xlag_cp lp VDD cap_lag
.ends {{ name }}
