.include wimshunt_chopper.spice

.subckt wimshunt_core inp inn j1 j2 outp outn inph1 inph1b inph2 inph2b fbph1 fbph1b fbph2 fbph2b avdd vss

* INPUT CHOPPER
xchin inp inn ina inb inph1 inph1b inph2 inph2b avdd vss wimshunt_chopper wn=28.6u wp=0.3u ngn=3 ; Ron 42 to 149 ohm over 0 to 1.5 V, chopper_ron sweep

* LEG A, RIN
xria1 ina j1 vss rhigh w=2.5u l=177.83u ; 100 kohm unit, sigma 0.244 %, rhigh unit Monte Carlo
xria2 ina j1 vss rhigh w=2.5u l=177.83u

* LEG A, RF AS A LINE OF TEN UNITS
* CH_IN's on-resistance follows the input common mode. Seven of its NMOS fingers in series, gated
* from AVDD as CH_IN is, sit at the J end of each Rf. They make 21 times CH_IN's on-resistance,
* because J moves by only 20/21 of the input's common mode.
xrepa1 j1 avdd sa1 vss sg13_hv_nmos w=9.533u l=0.45u ; one CH_IN finger
xrepa2 sa1 avdd sa2 vss sg13_hv_nmos w=9.533u l=0.45u
xrepa3 sa2 avdd sa3 vss sg13_hv_nmos w=9.533u l=0.45u
xrepa4 sa3 avdd sa4 vss sg13_hv_nmos w=9.533u l=0.45u
xrepa5 sa4 avdd sa5 vss sg13_hv_nmos w=9.533u l=0.45u
xrepa6 sa5 avdd sa6 vss sg13_hv_nmos w=9.533u l=0.45u
xrepa7 sa6 avdd ra vss sg13_hv_nmos w=9.533u l=0.45u ; 7 in series, 21 x CH_IN
xrfa1 ra fa1 vss rhigh w=2.5u l=177.83u
xrfa2 fa1 fa2 vss rhigh w=2.5u l=177.83u
xrfa3 fa2 fa3 vss rhigh w=2.5u l=177.83u
xrfa4 fa3 fa4 vss rhigh w=2.5u l=177.83u
xrfa5 fa4 fa5 vss rhigh w=2.5u l=177.83u
xrfa6 fa5 fa6 vss rhigh w=2.5u l=177.83u
xrfa7 fa6 fa7 vss rhigh w=2.5u l=177.83u
xrfa8 fa7 fa8 vss rhigh w=2.5u l=177.83u
xrfa9 fa8 fa9 vss rhigh w=2.5u l=177.83u
xrfa10 fa9 fa vss rhigh w=2.5u l=177.83u
xcba j1 fa cap_cmim w=7.3u l=7.3u ; C_Rf/6, C_Rf 0.49 pF

* LEG B, RIN
xrib1 inb j2 vss rhigh w=2.5u l=177.83u
xrib2 inb j2 vss rhigh w=2.5u l=177.83u

* LEG B, RF AS A LINE OF TEN UNITS
xrepb1 j2 avdd sb1 vss sg13_hv_nmos w=9.533u l=0.45u
xrepb2 sb1 avdd sb2 vss sg13_hv_nmos w=9.533u l=0.45u
xrepb3 sb2 avdd sb3 vss sg13_hv_nmos w=9.533u l=0.45u
xrepb4 sb3 avdd sb4 vss sg13_hv_nmos w=9.533u l=0.45u
xrepb5 sb4 avdd sb5 vss sg13_hv_nmos w=9.533u l=0.45u
xrepb6 sb5 avdd sb6 vss sg13_hv_nmos w=9.533u l=0.45u
xrepb7 sb6 avdd rb vss sg13_hv_nmos w=9.533u l=0.45u
xrfb1 rb fb1 vss rhigh w=2.5u l=177.83u
xrfb2 fb1 fb2 vss rhigh w=2.5u l=177.83u
xrfb3 fb2 fb3 vss rhigh w=2.5u l=177.83u
xrfb4 fb3 fb4 vss rhigh w=2.5u l=177.83u
xrfb5 fb4 fb5 vss rhigh w=2.5u l=177.83u
xrfb6 fb5 fb6 vss rhigh w=2.5u l=177.83u
xrfb7 fb6 fb7 vss rhigh w=2.5u l=177.83u
xrfb8 fb7 fb8 vss rhigh w=2.5u l=177.83u
xrfb9 fb8 fb9 vss rhigh w=2.5u l=177.83u
xrfb10 fb9 fb vss rhigh w=2.5u l=177.83u
xcbb j2 fb cap_cmim w=7.3u l=7.3u

* FEEDBACK CHOPPER
xchfb fa fb outn outp fbph1 fbph1b fbph2 fbph2b avdd vss wimshunt_chopper wn=5.4u wp=27.7u ngp=3 ; PMOS-heavy at mid-rail, about 400 ohm, 0.04 % of Rf


.ends wimshunt_core
