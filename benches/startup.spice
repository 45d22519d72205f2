wimshunt startup: supplies ramp from zero with +40 mV applied, reset released at 20.25 us
.include ../spice/wimshunt_clkdiv_digital.spice
.include wimshunt_fixture.spice
.include wimshunt_clock.spice
.include wimshunt_amplifier.spice

* SEQUENCE
* Both supplies ramp over ramp, DVDD from dvdddelay on. Reset is released midway between
* two rising CLK edges and rises over resetrise. The records in records/ set these.
.param vcm=0.1 ramp=10u dvdddelay=0 release=20.25u resetrise=1n stop=50u
.csparam stop={stop}

vavdd avdd 0 pulse(0 {vdd} 0 {ramp} 1 1)
vdvdd dvdd 0 pulse(0 {dvdd} {dvdddelay} {ramp} 1 1)
vreset rst_n 0 pwl(0 0 {release} 0 {release+resetrise} {dvdd})
vcommon shn 0 {common}
iload 0 shp 4

.control
set num_threads=1
save v(outp) v(outn) v(shp) v(shn) v(xdut.xloop.fbph1)
tran 20n $&stop
let ph1 = v(xdut.xloop.fbph1)
set wr_singlescale
set wr_vecnames
wrdata startup.data v(outp) v(outn) v(shp) v(shn) ph1
.endc
.end
