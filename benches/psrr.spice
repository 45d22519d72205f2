wimshunt psrr: 100 mV peak 20 kHz tone on AVDD, then the gain step
.include ../spice/wimshunt.spice
.include wimshunt_fixture.spice

* AMPLIFIER, DIV = 2 FOR N = 20
xdut avdd dvdd 0 inp inn outp outn ibias clk rst_n 0 dvdd 0 0 wimshunt
.param vcm=0.1

* FULL SUPPLIES FROM THE START, RESET RELEASED AT 1 US
vavdd avddbase 0 {vdd}
vtone avdd avddbase sin(0 0.1 20k)
vdvdd dvdd 0 {dvdd}
vreset rst_n 0 pwl(0 0 1u 0 1.001u {dvdd})
vcommon shn 0 {vcm}
iload 0 shp pwl(0 0 65u 0 66u 4)

.control
set num_threads=1
save v(outp) v(outn) v(shp) v(shn) v(xdut.xloop.fbph1)
tran 20n 85u
let ph1 = v(xdut.xloop.fbph1)
set wr_singlescale
set wr_vecnames
wrdata psrr.data v(outp) v(outn) v(shp) v(shn) ph1
.endc
.end
