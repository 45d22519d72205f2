wimshunt dc: offset at zero input, then gain from a +40 mV step
.include ../spice/wimshunt.spice
.include wimshunt_fixture.spice
.include wimshunt_start.spice

* AMPLIFIER, DIV = 2 FOR N = 20
xdut avdd dvdd 0 inp inn outp outn ibias clk rst_n 0 dvdd 0 0 wimshunt

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vcommon shn 0 {vcm}
iload 0 shp pwl(0 0 14u 0 15u 4)

.control
set num_threads=1
save v(outp) v(outn) v(shp) v(shn) v(xdut.xloop.fbph1)
tran 20n 28u
let ph1 = v(xdut.xloop.fbph1)
set wr_singlescale
set wr_vecnames
wrdata dc.data v(outp) v(outn) v(shp) v(shn) ph1
.endc
.end
