wimshunt model tone: 100 mV peak 20 kHz tone on the common mode or AVDD, clock stopped in one phase
.include ../spice/wimshunt_clkdiv_digital.spice
.include wimshunt_fixture.spice
.include wimshunt_start.spice
.include wimshunt_amplifier.spice

* STOPPED CLOCK
* The converter's clock as in the Icarus benches, held low from clockstop, which falls in a low
* half period of CLK: before the first chopping edge it leaves phase 1, after it phase 2.
.param clockstop=5.875u tone=0.1 supplytone=0 tolerance=1e-4
.csparam tolerance={tolerance}
bclock clk 0 v={dvdd/2}*(1+sin(2*pi*2meg*time-0.72*pi/180))*(time<clockstop)

* TONE
* The tone starts at 10 us, once the phase is held, and the window is its second period.
vavdd avdd 0 dc {vdd} sin({vdd} {supplytone} 20k 10u)
vdvdd dvdd 0 {dvdd}
vcommon shn 0 dc {vcm} sin({vcm} {tone} 20k 10u)
iload 0 shp 0

.control
set num_threads=1
option reltol=$&tolerance
save v(outp) v(outn) v(shp) v(shn) v(xdut.xloop.fbph1)
tran 50n 110u
let ph1 = v(xdut.xloop.fbph1)
set wr_singlescale
set wr_vecnames
wrdata tone.data v(outp) v(outn) v(shp) v(shn) ph1
.endc
.end
