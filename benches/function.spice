wimshunt function: converter shunt current at two levels, chopping from the 2 MHz clock
.include ../spice/wimshunt.spice
.include wimshunt_fixture.spice

* AMPLIFIER, DIV = 2 FOR N = 20
xdut avdd dvdd 0 inp inn outp outn ibias clk rst_n 0 dvdd 0 0 wimshunt
.param vcm=0.1

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vreset rst_n 0 pwl(0 0 1.1u 0 1.101u {dvdd})
vcommon shn 0 {vcm}

* CONVERTER CURRENT
* 1 A then 4 A, with a 1 A peak-to-peak triangle whose valleys fall on the rising CLK edges
iload 0 shp pwl(0 1 50u 1 51u 4)
iripple 0 shp pulse(-0.5 0.5 0 250n 250n 0 500n)

.control
set num_threads=1
save v(outp) v(outn) v(shp) v(shn) v(xdut.xloop.fbph1) v(clk)
tran 2n 100u
let ph1 = v(xdut.xloop.fbph1)
set wr_singlescale
set wr_vecnames
wrdata function.data v(outp) v(outn) v(shp) v(shn) ph1 v(clk)
.endc
.end
