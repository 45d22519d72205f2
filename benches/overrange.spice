wimshunt overrange: +40 mV, then 20 us of over-range across the shunt, then +40 mV again
.include ../spice/wimshunt_clkdiv_digital.spice
.include wimshunt_fixture.spice
.include wimshunt_clock_digital.spice
.include wimshunt_start.spice
.include wimshunt_amplifier.spice

* LEVELS AND TOLERANCE
* overrange is the shunt voltage held for 20 us: 0.5 V is ten times full scale (50 A) and
* rails the outputs, -0.1 V is reverse current (-10 A). The cmrr bench's tolerance.
.param vcm=0.1 overrange=0.5 tolerance=1e-4
.csparam tolerance={tolerance}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vcommon shn 0 {vcm}

* SHUNT CURRENT
* 40 mV from the start. The over-range ramps in from the third chopping edge (26.25 us),
* after two whole periods for the mean before it, and the return ends at 48.25 us, as
* wimshunt.measure times its windows. The run ends 80 us after the return.
.param hold=0.04 start=26.25u ramp=1u length=20u
.csparam stop={start+2*ramp+length+80u}
iload 0 shp pwl(0 {hold/10m} {start} {hold/10m} {start+ramp} {overrange/10m}
+ {start+ramp+length} {overrange/10m} {start+2*ramp+length} {hold/10m})

.control
set num_threads=1
option reltol=$&tolerance
* Loop state: J, the pair's gates behind CH1, the folding nodes, the first stage's outputs
* before CH2, the second stage's gates after it, and the CMFB's sense and control nodes.
save v(outp) v(outn) v(shp) v(shn) v(xdut.xloop.fbph1)
save v(xdut.xloop.j1) v(xdut.xloop.j2) v(xdut.xloop.xota.g1) v(xdut.xloop.xota.g2)
save v(xdut.xloop.xota.f1) v(xdut.xloop.xota.f2) v(xdut.xloop.xota.o1) v(xdut.xloop.xota.o2)
save v(xdut.xloop.xota.x1) v(xdut.xloop.xota.x2) v(xdut.xloop.xcmfb.sense) v(xdut.xloop.cmc)
tran 50n $&stop
let ph1 = v(xdut.xloop.fbph1)
let j1 = v(xdut.xloop.j1)
let j2 = v(xdut.xloop.j2)
let g1 = v(xdut.xloop.xota.g1)
let g2 = v(xdut.xloop.xota.g2)
let f1 = v(xdut.xloop.xota.f1)
let f2 = v(xdut.xloop.xota.f2)
let o1 = v(xdut.xloop.xota.o1)
let o2 = v(xdut.xloop.xota.o2)
let x1 = v(xdut.xloop.xota.x1)
let x2 = v(xdut.xloop.xota.x2)
let sense = v(xdut.xloop.xcmfb.sense)
let cmc = v(xdut.xloop.cmc)
set wr_singlescale
set wr_vecnames
wrdata overrange.data v(outp) v(outn) v(shp) v(shn) ph1 j1 j2 g1 g2 f1 f2 o1 o2 x1 x2 sense cmc
.endc
.end
