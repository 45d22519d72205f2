.include wimshunt_chopper.spice

.subckt wimshunt_ota j1 j2 outp outn cmc vbn vbp vcn vcp vgph1 vgph1b vgph2 vgph2b
+ c1ph1 c1ph1b c1ph2 c1ph2b c2ph1 c2ph1b c2ph2 c2ph2b avdd vss

* INPUT CHOPPERS
* Both sit in series at the virtual ground. Ron is 0.6 to 2.6 kohm over the corners, so their noise stays near 10 nV/rtHz.
xchvg j1 j2 v1 v2 vgph1 vgph1b vgph2 vgph2b avdd vss wimshunt_chopper wn=2u wp=4u
xch1 v1 v2 g1 g2 c1ph1 c1ph1b c1ph2 c1ph2b avdd vss wimshunt_chopper wn=2u wp=4u

* FIRST STAGE
xtail source vbp avdd avdd sg13_hv_pmos w=40u l=2u ng=4 ; 8 uA, gm/ID 10, hv pmos table
xm1 f1 g1 source source sg13_hv_pmos w=200u l=2u ng=20 ; gm/ID 20 at 4 uA, hv pmos table, area for 2 mV 3 sigma
xm2 f2 g2 source source sg13_hv_pmos w=200u l=2u ng=20
xs1 f1 vbn vss vss sg13_hv_nmos w=87.5u l=10u ng=9     ; 7 uA, gm/ID 11.5, VDSAT 0.16 V
xs2 f2 vbn vss vss sg13_hv_nmos w=87.5u l=10u ng=9
xc1 o1 vcn f1 vss sg13_hv_nmos w=10u l=1u              ; gm/ID 17
xc2 o2 vcn f2 vss sg13_hv_nmos w=10u l=1u
xk1 o1 vcp t1 avdd sg13_hv_pmos w=10u l=1u             ; gm/ID 11
xk2 o2 vcp t2 avdd sg13_hv_pmos w=10u l=1u
xl1 t1 cmc avdd avdd sg13_hv_pmos w=12u l=4u ng=2      ; 3 uA, twice the CMFB diode
xl2 t2 cmc avdd avdd sg13_hv_pmos w=12u l=4u ng=2

* OUTPUT CHOPPER
xch2 o1 o2 x1 x2 c2ph1 c2ph1b c2ph2 c2ph2b avdd vss wimshunt_chopper wn=1u wp=2u

* SECOND STAGE
xd1 outp x1 vss vss sg13_hv_nmos w=8u l=1u             ; gm/ID 10.6, VGS 0.76 V keeps the cascodes saturated
xd2 outn x2 vss vss sg13_hv_nmos w=8u l=1u
xp1 outp vbp avdd avdd sg13_hv_pmos w=60u l=2u ng=6    ; 12 uA, twelve bias units
xp2 outn vbp avdd avdd sg13_hv_pmos w=60u l=2u ng=6

* COMPENSATION
xz1 x1 z1 vss rhigh w=1u l=7.5u                        ; about 1/gm of the second stage
xz2 x2 z2 vss rhigh w=1u l=7.5u
xcc1 z1 outp cap_cmim w=30.5u l=30.5u                  ; 1.4 pF, 0.4 MHz crossover at beta 1/21
xcc2 z2 outn cap_cmim w=30.5u l=30.5u

* WIRE LOADS
xwsource source avdd cparasitic c=15f
xwf1 f1 vss cparasitic c=10f
xwf2 f2 vss cparasitic c=10f
xwo1 o1 vss cparasitic c=10f
xwo2 o2 vss cparasitic c=10f
xwx1 x1 vss cparasitic c=10f
xwx2 x2 vss cparasitic c=10f

.ends wimshunt_ota
