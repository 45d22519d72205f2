.include wimshunt_fixture.spice
.include wimshunt_clock.spice
.include wimshunt_start.spice
.include wimshunt_amplifier.spice
.param vcm=0.1

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vcommon shn 0 {common}

* CONVERTER CURRENT
* 1 A then 4 A, with a 1 A peak-to-peak triangle whose valleys fall on the rising CLK edges.
* The pulse width is 1 ps, since ngspice reads a width of zero as its default, the whole run,
* which gave a ramp, a flat top and a 1 A step at each rising CLK edge.
iload 0 shp pwl(0 1 16.25u 1 17.25u 4)
iripple 0 shp pulse(-0.5 0.5 0 250n 250n 1p 500n)

.control
set num_threads=1
save v(outp) v(outn) v(shp) v(shn) v(xdut.xloop.fbph1) v(clk)
+ v(xdut.xloop.inph1) v(xdut.xloop.vgph1) v(xdut.xloop.c1ph1) v(xdut.xloop.c2ph1)
+ v(xdut.xloop.inph1b) v(xdut.xloop.inph2) v(xdut.xloop.inph2b) v(xdut.xloop.fbph1b) v(xdut.xloop.fbph2) v(xdut.xloop.fbph2b)
tran 20n 30.25u
let ph1 = v(xdut.xloop.fbph1)
let in_ph1 = v(xdut.xloop.inph1)
let vg_ph1 = v(xdut.xloop.vgph1)
let c1_ph1 = v(xdut.xloop.c1ph1)
let c2_ph1 = v(xdut.xloop.c2ph1)
set wr_singlescale
set wr_vecnames
wrdata function.data v(outp) v(outn) v(shp) v(shn) ph1 v(clk) in_ph1 vg_ph1 c1_ph1 c2_ph1
+ v(xdut.xloop.inph1b) v(xdut.xloop.inph2) v(xdut.xloop.inph2b) v(xdut.xloop.fbph1b) v(xdut.xloop.fbph2) v(xdut.xloop.fbph2b)
.endc
