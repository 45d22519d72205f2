wimshunt cmrr: 100 mV peak common-mode tone, then the gain step
.include ../spice/wimshunt_clkdiv_digital.spice
.include wimshunt_fixture.spice
.include wimshunt_clock_digital.spice
.include wimshunt_start.spice
.include wimshunt_amplifier.spice
.include wimshunt_rejection.spice

* TONE AND TOLERANCE
* tone = 0 gives the bench's floor. The 20 kHz line is a few uV on a 0.8 V output and
* moves with the solver's tolerance. 1e-4 is the loosest setting whose figures lie within
* 1 dB of those at 1e-5 at every corner and sample of the convergence record, with and
* without current in the shunt (design notes, convergence of the rejection figures).
.param tone=0.1 tolerance=1e-4
.csparam tolerance={tolerance}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vcommon shn 0 dc {common} sin({common} {tone} {frequency})

.control
set num_threads=1
option reltol=$&tolerance
save v(outp) v(outn) v(shp) v(shn) v(xdut.xloop.fbph1)
* A 50 ns step limit between CLK edges, where 20 ns moved no figure by more than 0.1 dB.
tran 50n $&stop
let ph1 = v(xdut.xloop.fbph1)
set wr_singlescale
set wr_vecnames
wrdata cmrr.data v(outp) v(outn) v(shp) v(shn) ph1
.endc
.end
