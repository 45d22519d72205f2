* AMPLIFIER WITH THE CHOPPERS HELD
* RST_N low holds CHOP low and the choppers in phase 1, for the small-signal benches.
.include ../spice/wimshunt_clkdiv_digital.spice
.include wimshunt_fixture.spice
.include wimshunt_clock.spice
.include wimshunt_amplifier.spice
.param vcm=0.1

* Starting guesses: the outputs at AVDD/2 and the level shifter in its reset state.
* Without them the operating point search ends in NaN at some corners.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(xdut.xloop.xphasegen.shiftlow)={vdd} v(xdut.xloop.xphasegen.shifthigh)=0

* Stronger pivoting finds the operating point at slow_cold, 125 C and vcm 1.5 V, where it
* fails at the default.
.option pivrel=0.1

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vreset rst_n 0 0
vcommon shn 0 {common}
iload 0 shp 0
