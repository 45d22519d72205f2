wimshunt psrr: 100 mV peak tone on AVDD, then the gain step
.include ../spice/wimshunt_clkdiv_digital.spice
.include wimshunt_fixture.spice
.include wimshunt_clock_digital.spice
.include wimshunt_start.spice
.include wimshunt_amplifier.spice
.include wimshunt_rejection.spice
.param vcm=0.1

* TONE AND TOLERANCE
* tone = 0 gives the bench's floor. The 20 kHz line is a few uV on a 0.8 V output and
* moves with the solver's tolerance. At 3e-5 every figure of the convergence record but one
* lies within 0.5 dB of 1e-5, and that one within 1.4 dB, where 1e-4 leaves two samples 1.2
* and 1.6 dB away and 1e-5 finds no operating point at fast_hot (design notes, convergence
* of the rejection figures).
.param tone=0.1 tolerance=3e-5
.csparam tolerance={tolerance}

vavdd avddbase 0 {vdd}
vtone avdd avddbase sin(0 {tone} {frequency})
vdvdd dvdd 0 {dvdd}
vcommon shn 0 {common}

.control
set num_threads=1
option reltol=$&tolerance
save v(outp) v(outn) v(shp) v(shn) v(xdut.xloop.fbph1)
* A 50 ns step limit between CLK edges, where 20 ns moved no figure by more than 0.1 dB.
tran 50n $&stop
let ph1 = v(xdut.xloop.fbph1)
set wr_singlescale
set wr_vecnames
wrdata psrr.data v(outp) v(outn) v(shp) v(shn) ph1
.endc
.end
