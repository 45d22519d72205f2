.include wimshunt_chopper.spice
.include wimshunt_chopper_boot.spice

.subckt wimshunt_core_high inp inn j1 j2 outp outn inph1 inph1b inph2 inph2b fbph1 fbph1b fbph2 fbph2b avdd vss

* INPUT CHOPPER
* Bootstrapped, so its on-resistance hardly follows the input and the ground-side replica
* strings, gated from AVDD and dead with J above about 2 V, are left out.
xchin inp inn ina inb inph1 inph1b inph2 inph2b avdd vss wimshunt_chopper_boot

* LEG A, RIN
xria1 ina j1 vss rhigh w=2.5u l=177.83u ; 100 kohm unit, sigma 0.244 %, rhigh unit Monte Carlo
xria2 ina j1 vss rhigh w=2.5u l=177.83u

* LEG A, RF AS A LINE OF TEN UNITS
xrfa1 j1 fa1 vss rhigh w=2.5u l=177.83u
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
xrfb1 j2 fb1 vss rhigh w=2.5u l=177.83u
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

* WIRE LOADS
* Estimates until the core is drawn: the switch outputs run to the Rin units, the Rf ends to CH_FB.
xwina ina vss cparasitic c=20f
xwinb inb vss cparasitic c=20f
xwfa fa vss cparasitic c=20f
xwfb fb vss cparasitic c=20f

.ends wimshunt_core_high
