wimshunt current: AVDD, DVDD and IBIAS currents over two chopping periods
.include ../build/clkdiv/wimshunt_clkdiv.spice
.include wimshunt_fixture.spice
.include wimshunt_clock.spice
.include wimshunt_clock_points.spice
.include wimshunt_start.spice
.include wimshunt_amplifier.spice
.param vcm=0.1

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vcommon shn 0 {common}
iload 0 shp 0

.control
set num_threads=1
save i(vavdd) i(vdvdd) i(vibias)
tran 20n 26.25u
set wr_singlescale
set wr_vecnames
wrdata current.data i(vavdd) i(vdvdd) i(vibias)
.endc
.end
