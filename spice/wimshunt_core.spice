.include wimshunt_chopper.spice

.subckt wimshunt_core inp inn j1 j2 outp outn inph1 inph1b inph2 inph2b fbph1 fbph1b fbph2 fbph2b avdd vss

* INPUT CHOPPER
xchin inp inn ina inb inph1 inph1b inph2 inph2b avdd vss wimshunt_chopper wn=12u wp=12u ; Ron_in 225 ohm at 1.6 V, tt

* LEG A, RIN
xria1 ina j1 vss rhigh w=2.1u l=148.4u ; 100 kohm unit, 2.1 um wide for matching
xria2 ina j1 vss rhigh w=2.1u l=148.4u

* LEG A, RF AS A LINE OF TEN UNITS
xrfa1 j1 fa1 vss rhigh w=2.1u l=148.4u
xrfa2 fa1 fa2 vss rhigh w=2.1u l=148.4u
xrfa3 fa2 fa3 vss rhigh w=2.1u l=148.4u
xrfa4 fa3 fa4 vss rhigh w=2.1u l=148.4u
xrfa5 fa4 fa5 vss rhigh w=2.1u l=148.4u
xrfa6 fa5 fa6 vss rhigh w=2.1u l=148.4u
xrfa7 fa6 fa7 vss rhigh w=2.1u l=148.4u
xrfa8 fa7 fa8 vss rhigh w=2.1u l=148.4u
xrfa9 fa8 fa9 vss rhigh w=2.1u l=148.4u
xrfa10 fa9 fa vss rhigh w=2.1u l=148.4u
xcba j1 fa cap_cmim w=6.3u l=6.3u ; C_Rf/6, C_Rf 0.36 pF at tt

* LEG B, RIN
xrib1 inb j2 vss rhigh w=2.1u l=148.4u
xrib2 inb j2 vss rhigh w=2.1u l=148.4u

* LEG B, RF AS A LINE OF TEN UNITS
xrfb1 j2 fb1 vss rhigh w=2.1u l=148.4u
xrfb2 fb1 fb2 vss rhigh w=2.1u l=148.4u
xrfb3 fb2 fb3 vss rhigh w=2.1u l=148.4u
xrfb4 fb3 fb4 vss rhigh w=2.1u l=148.4u
xrfb5 fb4 fb5 vss rhigh w=2.1u l=148.4u
xrfb6 fb5 fb6 vss rhigh w=2.1u l=148.4u
xrfb7 fb6 fb7 vss rhigh w=2.1u l=148.4u
xrfb8 fb7 fb8 vss rhigh w=2.1u l=148.4u
xrfb9 fb8 fb9 vss rhigh w=2.1u l=148.4u
xrfb10 fb9 fb vss rhigh w=2.1u l=148.4u
xcbb j2 fb cap_cmim w=6.3u l=6.3u

* FEEDBACK CHOPPER
xchfb fa fb outn outp fbph1 fbph1b fbph2 fbph2b avdd vss wimshunt_chopper wn=0.6u wp=0.6u ; CH_IN over 20

* WIRE LOADS
xwina ina vss cparasitic c=10f
xwinb inb vss cparasitic c=10f
xwj1 j1 vss cparasitic c=15f
xwj2 j2 vss cparasitic c=15f
xwfa fa vss cparasitic c=10f
xwfb fb vss cparasitic c=10f

.ends wimshunt_core
