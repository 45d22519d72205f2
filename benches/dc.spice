wimshunt dc: offset at zero input, then gain from a +40 mV step
.include ../spice/wimshunt_clkdiv_digital.spice
.include wimshunt_fixture.spice
.include wimshunt_clock_digital.spice
.include wimshunt_start.spice
.include wimshunt_amplifier.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vcommon shn 0 {common}

* TIMELINE
* The first window starts on the first chopping
* edge, two CLK periods and half a chopping period after the reset release at 0.25 us. The
* step comes one chopping period later, and the run ends one period after the gain has
* settled, as wimshunt.measure times its windows.
.param chopping={period}
.param step={1.25u+1.5*period}
.csparam stop={step+4u+period}
iload 0 shp pwl(0 0 {step} 0 {step+1u} 4)

.control
set num_threads=1
save v(outp) v(outn) v(shp) v(shn) v(xdut.xloop.fbph1)
tran 20n $&stop
let ph1 = v(xdut.xloop.fbph1)
set wr_singlescale
set wr_vecnames
wrdata dc.data v(outp) v(outn) v(shp) v(shn) ph1
.endc
.end
