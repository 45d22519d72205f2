wimshunt stability: differential and common-mode loop gain with the choppers held in phase 1
.include ../spice/wimshunt.spice
.include ../build/clkdiv/wimshunt_clkdiv.spice
.include wimshunt_fixture.spice
.param vcm=0.1

* AMPLIFIER OPENED AT THE OTA OUTPUTS, DIV = 2
xdut avdd dvdd 0 inp inn otap otan outp outn ibias clk rst_n 0 dvdd 0 0 wimshunt_loop

* LOOP PROBE
* The only ideal elements in the loop, all at 0 V DC. vinject opens each side for voltage
* injection, iinject drives current into the feedback side, vfeed measures what it takes.
vinjectp otap yp dc 0 ac 0
vinjectn otan yn dc 0 ac 0
iinjectp 0 yp dc 0 ac 0
iinjectn 0 yn dc 0 ac 0
vfeedp yp outp 0
vfeedn yn outn 0

* Starting guesses: the outputs at AVDD/2 and the level shifter in its reset state.
* Without them the operating point search ends in NaN at some corners.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(otap)={vdd/2} v(otan)={vdd/2} v(yp)={vdd/2} v(yn)={vdd/2}
.nodeset v(xdut.xphasegen.shiftlow)={vdd} v(xdut.xphasegen.shifthigh)=0

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vreset rst_n 0 0
vcommon shn 0 {vcm}
iload 0 shp 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DIFFERENTIAL LOOP
alter @vinjectp[acmag]=1
alter @vinjectn[acmag]=1
alter @vinjectn[acphase]=180
ac dec 40 10 100meg
let tv = -(v(otap)-v(otan))/(v(yp)-v(yn))
alter @vinjectp[acmag]=0
alter @vinjectn[acmag]=0
alter @iinjectp[acmag]=1
alter @iinjectn[acmag]=1
alter @iinjectn[acphase]=180
ac dec 40 10 100meg
let ti = -(i(vinjectp)-i(vinjectn))/(i(vfeedp)-i(vfeedn))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let dm_real = real(loop)
let dm_imag = imag(loop)

* COMMON-MODE LOOP
alter @iinjectp[acmag]=0
alter @iinjectn[acmag]=0
alter @vinjectp[acmag]=1
alter @vinjectn[acmag]=1
alter @vinjectn[acphase]=0
ac dec 40 10 100meg
let tv = -(v(otap)+v(otan))/(v(yp)+v(yn))
alter @vinjectp[acmag]=0
alter @vinjectn[acmag]=0
alter @iinjectp[acmag]=1
alter @iinjectn[acmag]=1
alter @iinjectn[acphase]=0
ac dec 40 10 100meg
let ti = -(i(vinjectp)+i(vinjectn))/(i(vfeedp)+i(vfeedn))
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let cm_real = real(loop)
let cm_imag = imag(loop)
let dm_real = ac2.dm_real
let dm_imag = ac2.dm_imag
wrdata stability.data dm_real dm_imag cm_real cm_imag
.endc
.end
