.subckt wimshunt_bias_high ibias vbn vbp vfold vcn vcp avdd vss

* INPUT
xin ibias ibias vss vss sg13_hv_nmos w=12.5u l=10u ng=2     ; 1 uA unit, gm/ID 11.6

* PMOS REFERENCE
xnp vbp ibias vss vss sg13_hv_nmos w=12.5u l=10u ng=2
xpd vbp vbp avdd avdd sg13_hv_pmos w=5u l=2u           ; 1 uA unit of the second stage

* NMOS REFERENCE
xpn vbn vbp avdd avdd sg13_hv_pmos w=5u l=2u
xnd vbn vbn vss vss sg13_hv_nmos w=12.5u l=10u ng=2

* FOLDING SOURCE GATE
* With a 2 um unit as for vbp the folding sources alone would leave 0.6 mV (sigma) of input offset.
xnf vfold vbn vss vss sg13_hv_nmos w=12.5u l=10u ng=2
xpf vfold vfold avdd avdd sg13_hv_pmos w=15u l=10u ng=2 ; 1 uA unit, gm/ID 8

* NMOS CASCODE GATE
xpk vcn vbp avdd avdd sg13_hv_pmos w=2.5u l=2u         ; 0.5 uA
xnk vcn vcn vss vss sg13_hv_nmos w=0.4u l=8u           ; gm/ID 4, OTA loads at VDS 0.32 V or more

* PMOS CASCODE GATE
xnc vcp vbn vss vss sg13_hv_nmos w=6.25u l=10u         ; 0.5 uA
xpc vcp vcp avdd avdd sg13_hv_pmos w=0.5u l=8u         ; VSG 1.40 V, folding sources at VSD 0.38 V or more

* WIRE LOADS
xwbn vbn vss cparasitic c=30f
xwbp vbp avdd cparasitic c=30f
xwfold vfold avdd cparasitic c=30f
xwcn vcn vss cparasitic c=20f
xwcp vcp avdd cparasitic c=20f

.ends wimshunt_bias_high
