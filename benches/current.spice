wimshunt current: AVDD, DVDD and IBIAS currents over five chopping periods
.include ../spice/wimshunt.spice
.include wimshunt_fixture.spice

* AMPLIFIER, DIV = 2 FOR N = 20
xdut avdd dvdd 0 inp inn outp outn ibias clk rst_n 0 dvdd 0 0 wimshunt
.param vcm=0.1

* FULL SUPPLIES FROM THE START, RESET RELEASED AT 1 US
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vreset rst_n 0 pwl(0 0 1u 0 1.001u {dvdd})
vcommon shn 0 {vcm}
iload 0 shp 0

.control
set num_threads=1
save i(vavdd) i(vdvdd) i(vibias)
tran 20n 65u
set wr_singlescale
set wr_vecnames
wrdata current.data i(vavdd) i(vdvdd) i(vibias)
.endc
.end
