* Bootstrapped input chopper of the high-side variant: four NMOS switches with their gates lifted by their own capacitors.
.subckt wimshunt_chopper_boot a b ya yb ph1 ph1b ph2 ph2b avdd vss

* STRAIGHT, PHASE 1
xas a ya ph1 ph1b avdd vss wimshunt_chopper_boot_switch
xbs b yb ph1 ph1b avdd vss wimshunt_chopper_boot_switch

* CROSSED, PHASE 2
xac a yb ph2 ph2b avdd vss wimshunt_chopper_boot_switch
xbc b ya ph2 ph2b avdd vss wimshunt_chopper_boot_switch

* WIRE LOADS
* Phase lines across the four switches, about 60 um of metal 2 each
xwireph1 ph1 vss cparasitic c=10f
xwireph1b ph1b vss cparasitic c=10f
xwireph2 ph2 vss cparasitic c=10f
xwireph2b ph2b vss cparasitic c=10f

.ends wimshunt_chopper_boot

* One switch from its input-side terminal in to its output-side terminal out, closed while on is
* high and onb low. onb leads on by one driver stage at both edges.
* Each device on the top plate, the gate or the bottom plate has its body in a well that follows
* one of those nodes, so that no oxide or junction sees the lifted gate against VSS.
.subckt wimshunt_chopper_boot_switch in out on onb avdd vss

* SWITCH
* Ron 37 to 55 ohm over the corners (fast_hot highest), under the 70 ohm that the ratio to CH_FB allows
xswitch out gate in in sg13_hv_nmos w=36u l=0.45u ng=4
* isolated p-well and n-isolation on the input, around the four 9 um fingers
xwellswitch in in vss isolbox w=14u l=12u

* HELD PHASE
* Conducts with no stored charge from 1.5 V up (Vsg equal to the input), in its own n-well on
* the input. Its conductance rises with the input and takes a little off the switch's slope.
xhold out onb in in sg13_hv_pmos w=4u l=0.4u ; held Ron 1.0 to 1.8 kohm above mid range; wider would load onb

* BOOTSTRAP CAPACITOR
* At 0.49 pF the gate drive fell by 0.18 V per volt of input: each turn-on pays the gate's charge
* to its body from the off state (gate at VSS, body at the input) out of this capacitor.
xboot top bottom cap_cmim w=23u l=23u ; 0.79 pF, ten times the switch's gate; plus plate (MIM top) on the top node

* CHARGING, WHILE OPEN
xbottomreset bottom reset vss vss sg13_hv_nmos w=12u l=0.45u ng=2 ; bottom plate within 40 mV of VSS while the gate's charge flows at turn-on
xtopreset avdd gate top top sg13_hv_pmos w=0.3u l=2u ; weak: refills the top plate in the open phase, leaks little while the gate rises

* LIFTING, WHILE CLOSED
xfollow in gate bottom bottom sg13_hv_nmos w=2u l=0.45u ; bottom plate to the input in about 1 ns, no more crowbar at turn-off
xlink gate link top top sg13_hv_pmos w=1u l=0.4u ; top plate onto the gate in about 1 ns
* link goes to the bottom plate to close xlink and to the top plate to open it. xlinkcascode
* keeps link, at AVDD while open, off xlinkstart's drain, so that on's ring below VSS adds
* nothing to AVDD across xlinkstart. xlinkstart sits on the substrate: in the bottom plate's
* p-well, link's fall at turn-on kicked the plate below VSS through its junctions.
xlinkcascode link avdd linkstack bottom sg13_hv_nmos w=2u l=0.45u ; off above AVDD - Vt, where xlinkhold holds link
xlinkstart linkstack on bottom vss sg13_hv_nmos w=1u l=0.45u ; link down in 0.2 ns against xlinkoff; 0.5 um lost the operating point at fast_hot
xlinkhold link gate bottom bottom sg13_hv_nmos w=0.3u l=1u ; weak, only holds link on the input against leakage
xlinkoff link gate top top sg13_hv_pmos w=0.3u l=2u ; weak: at 1.5 um it drew 2 mA from the top plate against xlinkstart at turn-on

* TURN-ON ORDER
* The bottom plate stays on VSS until the gate is up, and only then follows the input. Lifted
* earlier, it left the gate behind (xlinkstart lost its drive and xlinkoff won) and the switch
* read 3 kohm at mid range at slow_cold; left floating at a low input, it is pulled below VSS by
* the charge that the gate takes. lower rises with the gate to AVDD - Vt and falls at once with
* onb, so reset is its inverse. A NAND with on left its series node floating at turn-off, and
* on's ring took it 0.1 V below VSS.
xresetp reset lower avdd avdd sg13_hv_pmos w=0.6u l=0.4u ; reset up in about 0.3 ns at turn-off; leaks tens of nA with lower at AVDD - Vt
xresetn reset lower vss vss sg13_hv_nmos w=1u l=0.45u ; reset down as soon as the gate is up

* GATE PULL-DOWN
* Three in series so that none takes more than about 0.9 AVDD: the upper one follows the top
* plate, the middle one stops at AVDD - Vt. Each upper device has its own well on its source.
xpullupper gate top upper upper sg13_hv_nmos w=2u l=0.45u ; gate below the input in 1 to 2 ns, 1.2 ns before the next switch at fast_hot
xpullmiddle upper avdd lower lower sg13_hv_nmos w=2u l=0.45u ; as the upper one
xpulllower lower onb vss vss sg13_hv_nmos w=2u l=0.45u ; as the upper one

* WELLS
* The three NMOS on the bottom plate share one isolated p-well on it, inside an n-isolation on
* the input, which is never below the plate. With the n-isolation on the plate itself, the
* plate's dips below VSS at low inputs took its junction to the substrate forward, and the
* transient stopped there ("timestep too small").
xwellbottom bottom in vss isolbox w=8u l=6u ; three devices of 2 um or less
* Each upper pull-down has its own isolated p-well and n-isolation on its source.
xwellupper upper upper vss isolbox w=6u l=5u ; one 2 um device
xwelllower lower lower vss isolbox w=6u l=5u ; one 2 um device
* The three PMOS on the top plate share one n-well, drawn over the n-buried layer, so that its
* junction to the substrate (up to 7.25 V) is the isolation's own. The kit's isolbox with its
* inner p-well on the same node stands for it: its outer diode is that junction.
xwelltop top top vss isolbox w=8u l=6u ; three devices of 1 um or less

* WIRE LOADS
xwiretop top vss cparasitic c=4f ; MIM top plate to the isolbox, about 30 um
xwiregate gate vss cparasitic c=4f ; across the four fingers
xwirebottom bottom vss cparasitic c=8f ; MIM bottom plate over the substrate
xwirelink link vss cparasitic c=2f
xwireon on vss cparasitic c=2f
xwireonb onb vss cparasitic c=2f
xwirereset reset vss cparasitic c=1f

.ends wimshunt_chopper_boot_switch
