.subckt wimshunt_bias ibias vbn vbp vcn vcp avdd vss

* INPUT
xin ibias ibias vss vss sg13_hv_nmos w=12.5u l=10u ng=2     ; 1 uA unit, gm/ID 11.6

* PMOS REFERENCE
xnp vbp ibias vss vss sg13_hv_nmos w=12.5u l=10u ng=2
xpd vbp vbp avdd avdd sg13_hv_pmos w=5u l=2u           ; 1 uA unit, gm/ID 10, hv pmos table

* NMOS REFERENCE
* The OTA and CMFB mirrors hang on vbn rather than on the pin, so host noise and pin disturbances stay off them.
xpn vbn vbp avdd avdd sg13_hv_pmos w=5u l=2u
xnd vbn vbn vss vss sg13_hv_nmos w=12.5u l=10u ng=2

* NMOS CASCODE GATE
xpk vcn vbp avdd avdd sg13_hv_pmos w=5u l=2u
xnk vcn vcn vss vss sg13_hv_nmos w=1.2u l=8u           ; gm/ID 5, folding nodes at 0.25 V

* PMOS CASCODE GATE
xnc vcp vbn vss vss sg13_hv_nmos w=12.5u l=10u ng=2
xpc vcp vcp avdd avdd sg13_hv_pmos w=1u l=8u           ; VSG 1.42 V, loads at VSD 0.46 V

* WIRE LOADS
xwbn vbn vss cparasitic c=30f
xwbp vbp avdd cparasitic c=30f
xwcn vcn vss cparasitic c=20f
xwcp vcp avdd cparasitic c=20f

.ends wimshunt_bias
