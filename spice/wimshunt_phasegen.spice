.subckt wimshunt_phasegen chop dvdd inph1 inph1b inph2 inph2b fbph1 fbph1b fbph2 fbph2b
+ vgph1 vgph1b vgph2 vgph2b c1ph1 c1ph1b c1ph2 c1ph2b c2ph1 c2ph1b c2ph2 c2ph2b avdd vss

* DVDD COMPLEMENT
xchopn chopb chop vss vss sg13_lv_nmos w=0.5u l=0.13u
xchopp chopb chop dvdd dvdd sg13_lv_pmos w=1u l=0.13u

* LEVEL SHIFTER
* The pull-downs see only DVDD on their gates. At ss, -40 C, DVDD 1.08 V and
* AVDD 3.6 V each 1 um of NMOS sinks 41 uA, and the 0.3/2 PMOS sources 21 uA,
* so the pull-downs are wide and the cross-coupled pair long.
xshiftn1 shiftlow chop vss vss sg13_hv_nmos w=8u l=0.45u       ; 8x the PMOS at DVDD 1.08 V, ss, -40 C
xshiftn2 shifthigh chopb vss vss sg13_hv_nmos w=8u l=0.45u
xshiftp1 shiftlow shifthigh avdd avdd sg13_hv_pmos w=0.3u l=2u ; weak, 21 uA at 3.6 V
xshiftp2 shifthigh shiftlow avdd avdd sg13_hv_pmos w=0.3u l=2u

* DVDD DETECTOR
* Without DVDD both shifter nodes float, and one settles near mid-rail, where its NOR
* draws 41 to 71 uA and the phases follow leakage. dvddlow then holds shifthigh low,
* as CHOP low does, so the choppers rest in phase 1. With DVDD up the long PMOS
* chain sees only AVDD - DVDD and draws 0.21 to 0.28 uA.
xdetectn dvddlow dvdd vss vss sg13_hv_nmos w=1u l=0.45u
xdetectp1 dvddlow dvdd detect1 avdd sg13_hv_pmos w=0.3u l=10u
xdetectp2 detect1 dvdd detect2 avdd sg13_hv_pmos w=0.3u l=10u
xdetectp3 detect2 dvdd detect3 avdd sg13_hv_pmos w=0.3u l=10u
xdetectp4 detect3 dvdd avdd avdd sg13_hv_pmos w=0.3u l=10u
xhold shifthigh dvddlow vss vss sg13_hv_nmos w=0.5u l=0.45u
xholddummy shiftlow vss vss vss sg13_hv_nmos w=0.5u l=0.45u ; same load on both shifter nodes
xdetectcap avdd dvddlow cap_cmim w=3u l=3u ; dvddlow follows an AVDD ramp at once

* NON-OVERLAP LATCH
* first1 is high in phase 1 (CHOP low), first2 in phase 2. Each NOR waits for
* the delayed copy of the other side, so the dead time is the delay cell plus
* one NOR rise, and the slow rising side of the shifter adds none.
xnor1 first1 shifthigh late2 avdd vss wimshunt_phasegen_nor
xnor2 first2 shiftlow late1 avdd vss wimshunt_phasegen_nor
xdelay1 late1 first1 avdd vss wimshunt_phasegen_delay
xdelay2 late2 first2 avdd vss wimshunt_phasegen_delay

* DRIVERS
* Each phb stage drives its PMOS gates and the ph stage, and each ph stage its
* NMOS gates, at a delay near 150 ps (hv inverter delay table, tt). Loads are the
* charge of a full gate swing with the switch terminals at their operating voltage
* plus the 25 fF line. CH_FB's PMOS sit at mid-rail and are off for most of the
* swing, so they hold about 1 fF/um against 2 fF/um for CH_IN's NMOS at 0.1 V.
xdrivein1 inph1 inph1b first1 avdd vss wimshunt_phasegen_driver wn=6u wp=12u ngp=2 wnb=2u wpb=4u ; 141 fF ph, 65 fF phb
xdrivein2 inph2 inph2b first2 avdd vss wimshunt_phasegen_driver wn=6u wp=12u ngp=2 wnb=2u wpb=4u
xdrivefb1 fbph1 fbph1b first1 avdd vss wimshunt_phasegen_driver wn=1.6u wp=3.2u wnb=2.7u wpb=5.4u ; 40 fF ph, 88 fF phb; phb 186/158 ps as CH_IN's at 65 fF, ph 159/129 ps as CH_IN's at 141 fF
xdrivefb2 fbph2 fbph2b first2 avdd vss wimshunt_phasegen_driver wn=1.6u wp=3.2u wnb=2.7u wpb=5.4u
xdrivevg1 vgph1 vgph1b first1 avdd vss wimshunt_phasegen_driver wn=1u wp=2u wnb=1u wpb=2u ; 18 fF ph, 30 fF phb
xdrivevg2 vgph2 vgph2b first2 avdd vss wimshunt_phasegen_driver wn=1u wp=2u wnb=1u wpb=2u
xdrivec11 c1ph1 c1ph1b first1 avdd vss wimshunt_phasegen_driver wn=1u wp=2u wnb=1u wpb=2u
xdrivec12 c1ph2 c1ph2b first2 avdd vss wimshunt_phasegen_driver wn=1u wp=2u wnb=1u wpb=2u
xdrivec21 c2ph1 c2ph1b first1 avdd vss wimshunt_phasegen_driver wn=1u wp=2u wnb=1u wpb=2u ; 14 fF ph, 24 fF phb
xdrivec22 c2ph2 c2ph2b first2 avdd vss wimshunt_phasegen_driver wn=1u wp=2u wnb=1u wpb=2u

* WIRE LOADS
xwireshiftlow shiftlow vss cparasitic c=5f
xwireshifthigh shifthigh vss cparasitic c=5f
xwirefirst1 first1 vss cparasitic c=15f
xwirefirst2 first2 vss cparasitic c=15f

.ends wimshunt_phasegen

.subckt wimshunt_phasegen_nor out a b avdd vss
xpa middle a avdd avdd sg13_hv_pmos w=2u l=0.4u
xpb out b middle avdd sg13_hv_pmos w=2u l=0.4u
xna out a vss vss sg13_hv_nmos w=0.5u l=0.45u
xnb out b vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends wimshunt_phasegen_nor

* The long first stage sets the dead time, 3.1 to 3.5 ns over the corners.
.subckt wimshunt_phasegen_delay out in avdd vss
xn1 middle in vss vss sg13_hv_nmos w=0.5u l=7u
xp1 middle in avdd avdd sg13_hv_pmos w=1u l=7u
xn2 out middle vss vss sg13_hv_nmos w=0.5u l=0.45u
xp2 out middle avdd avdd sg13_hv_pmos w=1u l=0.4u
.ends wimshunt_phasegen_delay

* phb leads ph by one stage, so each PMOS switches just before its NMOS.
.subckt wimshunt_phasegen_driver ph phb in avdd vss wn=1u wp=2u ngp=1 wnb=1u wpb=2u
xnb phb in vss vss sg13_hv_nmos w={wnb} l=0.45u
xpb phb in avdd avdd sg13_hv_pmos w={wpb} l=0.4u
xn ph phb vss vss sg13_hv_nmos w={wn} l=0.45u
xp ph phb avdd avdd sg13_hv_pmos w={wp} l=0.4u ng={ngp}
.ends wimshunt_phasegen_driver
