wimshunt stability: differential and common-mode loop gain with the choppers held in phase 1
.include wimshunt_variant.spice
.include ../spice/wimshunt_clkdiv_digital.spice
.param vcm=0.1

* ONE LOOP WITH ITS FIXTURE AND PROBE
* The loop is opened at the OTA outputs. vinject opens each side for voltage injection,
* iinject drives current into the feedback side and vfeed measures what it takes: the only
* ideal elements in the loop, all at 0 V DC. Each copy drives one of the four injections.
.subckt stability_loop avdd dvdd chop clk vmag=0 vphase=0 imag=0 iphase=0
.include wimshunt_fixture.spice
.include wimshunt_clock.spice
.if (highside == 0)
xdut avdd dvdd 0 inp inn otap otan outp outn ibias chop wimshunt_loop
.else
xdut avdd dvdd 0 inp inn otap otan outp outn ibias chop wimshunt_loop_high
.endif
vinjectp otap yp dc 0 ac {vmag}
vinjectn otan yn dc 0 ac {vmag} {vphase}
iinjectp 0 yp dc 0 ac {imag}
iinjectn 0 yn dc 0 ac {imag} {iphase}
vfeedp yp outp 0
vfeedn yn outn 0
vcommon shn 0 {common}
iload 0 shp 0
.ends stability_loop

* FOUR LOOPS FROM ONE DIVIDER
* Icarus runs once in an ngspice process, so the four injections share one AC analysis,
* each in its own copy of the loop, all held in phase 1 by reset.
xdmv avdd dvdd chop clk stability_loop vmag=1 vphase=180
xdmi avdd dvdd chop clkdmi stability_loop imag=1 iphase=180
xcmv avdd dvdd chop clkcmv stability_loop vmag=1 vphase=0
xcmi avdd dvdd chop clkcmi stability_loop imag=1 iphase=0
xclkdiv clk rst_n 0 dvdd 0 0 chop dvdd 0 wimshunt_clkdiv

* Starting guesses: the outputs at AVDD/2 and the level shifter in its reset state.
* Without them the operating point search ends in NaN at some corners.
.nodeset v(xdmv.outp)={vdd/2} v(xdmv.outn)={vdd/2} v(xdmv.otap)={vdd/2} v(xdmv.otan)={vdd/2} v(xdmv.yp)={vdd/2} v(xdmv.yn)={vdd/2}
.nodeset v(xdmi.outp)={vdd/2} v(xdmi.outn)={vdd/2} v(xdmi.otap)={vdd/2} v(xdmi.otan)={vdd/2} v(xdmi.yp)={vdd/2} v(xdmi.yn)={vdd/2}
.nodeset v(xcmv.outp)={vdd/2} v(xcmv.outn)={vdd/2} v(xcmv.otap)={vdd/2} v(xcmv.otan)={vdd/2} v(xcmv.yp)={vdd/2} v(xcmv.yn)={vdd/2}
.nodeset v(xcmi.outp)={vdd/2} v(xcmi.outn)={vdd/2} v(xcmi.otap)={vdd/2} v(xcmi.otan)={vdd/2} v(xcmi.yp)={vdd/2} v(xcmi.yn)={vdd/2}
.nodeset v(xdmv.xdut.xphasegen.shiftlow)={vdd} v(xdmv.xdut.xphasegen.shifthigh)=0
.nodeset v(xdmi.xdut.xphasegen.shiftlow)={vdd} v(xdmi.xdut.xphasegen.shifthigh)=0
.nodeset v(xcmv.xdut.xphasegen.shiftlow)={vdd} v(xcmv.xdut.xphasegen.shifthigh)=0
.nodeset v(xcmi.xdut.xphasegen.shiftlow)={vdd} v(xcmi.xdut.xphasegen.shifthigh)=0

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vreset rst_n 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10 100meg

* DIFFERENTIAL LOOP
let tv = -(v(xdmv.otap)-v(xdmv.otan))/(v(xdmv.yp)-v(xdmv.yn))
let ti = -(i(v.xdmi.vinjectp)-i(v.xdmi.vinjectn))/(i(v.xdmi.vfeedp)-i(v.xdmi.vfeedn))
let loop = (tv*ti - 1)/(tv + ti + 2)
let dm_real = real(loop)
let dm_imag = imag(loop)

* COMMON-MODE LOOP
let tv = -(v(xcmv.otap)+v(xcmv.otan))/(v(xcmv.yp)+v(xcmv.yn))
let ti = -(i(v.xcmi.vinjectp)+i(v.xcmi.vinjectn))/(i(v.xcmi.vfeedp)+i(v.xcmi.vfeedn))
let loop = (tv*ti - 1)/(tv + ti + 2)
let cm_real = real(loop)
let cm_imag = imag(loop)
wrdata stability.data dm_real dm_imag cm_real cm_imag
.endc
.end
