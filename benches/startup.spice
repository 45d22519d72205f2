wimshunt startup: supplies ramp from zero with +40 mV applied, reset released at 20 us
.include ../spice/wimshunt.spice
.include wimshunt_fixture.spice

* AMPLIFIER, DIV = 2 FOR N = 20
xdut avdd dvdd 0 inp inn outp outn ibias clk rst_n 0 dvdd 0 0 wimshunt
.param vcmstart=0.1

vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})
vreset rst_n 0 pwl(0 0 20u 0 20.001u {dvdd})
vcommon shn 0 {vcmstart}
iload 0 shp 4

.control
set num_threads=1
save v(outp) v(outn) v(shp) v(shn) v(xdut.xloop.fbph1)
set wr_singlescale
set wr_vecnames
tran 20n 50u
let ph1 = v(xdut.xloop.fbph1)
wrdata startup_low.data v(outp) v(outn) v(shp) v(shn) ph1
alterparam vcmstart=1.4
reset
tran 20n 50u
let ph1 = v(xdut.xloop.fbph1)
wrdata startup_high.data v(outp) v(outn) v(shp) v(shn) ph1
.endc
.end
