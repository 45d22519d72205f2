.include wimshunt_chopper.spice

.subckt wimshunt_ota_high j1 j2 outp outn cmc vbn vbp vfold vcn vcp vgph1 vgph1b vgph2 vgph2b
+ c1ph1 c1ph1b c1ph2 c1ph2b c2ph1 c2ph1b c2ph2 c2ph2b avdd vss

* INPUT CHOPPERS
* J runs up to 0.98 AVDD plus the tone, where the NMOS of each gate is off and the PMOS carries.
xchvg j1 j2 v1 v2 vgph1 vgph1b vgph2 vgph2b avdd vss wimshunt_chopper wn=2u wp=4u
xch1 v1 v2 g1 g2 c1ph1 c1ph1b c1ph2 c1ph2b avdd vss wimshunt_chopper wn=2u wp=4u

* FIRST STAGE
xtail source vbn vss vss sg13_hv_nmos w=87.5u l=10u ng=10 ; 7 uA, seven bias units, VDS 0.57 V at J 1.4 V
* The pair's area is set by offset and by its gate capacitance at J, not by noise. At 1000 um2
* a device it cost 8 degrees of differential margin at slow_cold.
xm1 f1 g1 source vss sg13_hv_nmos w=150u l=4u ng=15   ; gm/ID 23, 0.43 mV sigma, flicker 7 nV/rtHz at 125 C
xm2 f2 g2 source vss sg13_hv_nmos w=150u l=4u ng=15
xs1 f1 vfold avdd avdd sg13_hv_pmos w=97.5u l=10u ng=13 ; 6.5 uA, gm/ID 8, long for offset
xs2 f2 vfold avdd avdd sg13_hv_pmos w=97.5u l=10u ng=13
xk1 o1 vcp f1 avdd sg13_hv_pmos w=10u l=1u             ; folding nodes 0.38 to 0.54 V below AVDD
xk2 o2 vcp f2 avdd sg13_hv_pmos w=10u l=1u
xc1 o1 vcn t1 vss sg13_hv_nmos w=10u l=1u              ; loads at VDS 0.32 to 0.37 V
xc2 o2 vcn t2 vss sg13_hv_nmos w=10u l=1u
xl1 t1 cmc vss vss sg13_hv_nmos w=16u l=8u ng=2        ; 3 uA, twice the CMFB replica, L trades offset against the cmc pole
xl2 t2 cmc vss vss sg13_hv_nmos w=16u l=8u ng=2

* OUTPUT CHOPPER
xch2 o1 o2 x1 x2 c2ph1 c2ph1b c2ph2 c2ph2b avdd vss wimshunt_chopper wn=1u wp=2u

* SECOND STAGE
xd1 outp x1 vss vss sg13_hv_nmos w=8u l=1u             ; gm/ID 10, VGS 0.78 V keeps the NMOS cascodes saturated
xd2 outn x2 vss vss sg13_hv_nmos w=8u l=1u
xp1 outp vbp avdd avdd sg13_hv_pmos w=60u l=2u ng=6    ; 12 uA, twelve bias units
xp2 outn vbp avdd avdd sg13_hv_pmos w=60u l=2u ng=6

* COMPENSATION
xz1 x1 z1 vss rhigh w=1u l=7.5u                        ; about 1/gm of the second stage
xz2 x2 z2 vss rhigh w=1u l=7.5u
xcc1 z1 outp cap_cmim w=30.5u l=30.5u                  ; 1.4 pF, 0.42 MHz crossover at beta 1/21
xcc2 z2 outn cap_cmim w=30.5u l=30.5u

* WIRE LOADS
xwsource source vss cparasitic c=15f
xwf1 f1 avdd cparasitic c=10f
xwf2 f2 avdd cparasitic c=10f
xwo1 o1 vss cparasitic c=10f
xwo2 o2 vss cparasitic c=10f
xwx1 x1 vss cparasitic c=10f
xwx2 x2 vss cparasitic c=10f

.ends wimshunt_ota_high
