wimshunt core: Rf to Rin ratio of each leg in each phase, at DC
* Two copies of the core, one held in phase 1 and one in phase 2. Each leg sits between an
* input and an output at the voltages of the closed loop: J at (20 vcm + AVDD/2)/21, the input
* 25 mV below J and the output 0.5 V above it. Leg b's voltages lie 10 mV above leg a's, so a
* leg joined to the wrong input or output reads far from 20.
.param vja={(20*vcm+vdd/2)/21}
.param vjb={(20*vcm+vdd/2)/21+0.01}

vavdd avdd 0 {vdd}

* PHASE 1: leg a from inp to outn, leg b from inn to outp
xph1 in1p in1n j1p1 j2p1 out1p out1n avdd 0 0 avdd avdd 0 0 avdd avdd 0 wimshunt_core
vj1p1 j1p1 0 {vja}
vin1p in1p 0 {vja - 0.025}
vout1n out1n 0 {vja + 0.5}
vj2p1 j2p1 0 {vjb}
vin1n in1n 0 {vjb - 0.025}
vout1p out1p 0 {vjb + 0.5}

* PHASE 2: leg a from inn to outp, leg b from inp to outn
xph2 in2p in2n j1p2 j2p2 out2p out2n 0 avdd avdd 0 0 avdd avdd 0 avdd 0 wimshunt_core
vj1p2 j1p2 0 {vja}
vin2n in2n 0 {vja - 0.025}
vout2p out2p 0 {vja + 0.5}
vj2p2 j2p2 0 {vjb}
vin2p in2p 0 {vjb - 0.025}
vout2n out2n 0 {vjb + 0.5}

.control
set num_threads=1
op
* each ratio is (output drop / output current) / (input drop / input current)
let ratio_a_ph1 = ((v(out1n) - v(j1p1)) / abs(i(vout1n))) / ((v(j1p1) - v(in1p)) / abs(i(vin1p)))
let ratio_b_ph1 = ((v(out1p) - v(j2p1)) / abs(i(vout1p))) / ((v(j2p1) - v(in1n)) / abs(i(vin1n)))
let ratio_a_ph2 = ((v(out2p) - v(j1p2)) / abs(i(vout2p))) / ((v(j1p2) - v(in2n)) / abs(i(vin2n)))
let ratio_b_ph2 = ((v(out2n) - v(j2p2)) / abs(i(vout2n))) / ((v(j2p2) - v(in2p)) / abs(i(vin2p)))
let ea1 = abs(ratio_a_ph1 / 20 - 1) * 100
let eb1 = abs(ratio_b_ph1 / 20 - 1) * 100
let ea2 = abs(ratio_a_ph2 / 20 - 1) * 100
let eb2 = abs(ratio_b_ph2 / 20 - 1) * 100
let worst1 = (ea1 + eb1 + abs(ea1 - eb1)) / 2
let worst2 = (ea2 + eb2 + abs(ea2 - eb2)) / 2
let ratio_error_pct = (worst1 + worst2 + abs(worst1 - worst2)) / 2
print ratio_a_ph1 ratio_b_ph1 ratio_a_ph2 ratio_b_ph2 ratio_error_pct
.endc
.end
