wimshunt model edges: static common mode, shunt voltage and AVDD through four chopping edges
.include ../spice/wimshunt_clkdiv_digital.spice
.include wimshunt_fixture.spice
.include wimshunt_clock_digital.spice
.include wimshunt_start.spice
.include wimshunt_amplifier.spice

* STATIC INPUTS
* The model bench sets vcm, vshunt and supply, AVDD's distance from the corner's.
.param vshunt=0 supply=0 tolerance=1e-4
.csparam tolerance={tolerance}
vavdd avdd 0 {vdd+supply}
vdvdd dvdd 0 {dvdd}
vcommon shn 0 {vcm}
iload 0 shp {vshunt/10m}

.control
set num_threads=1
option reltol=$&tolerance
save v(outp) v(outn) v(inp) v(inn) i(vsense) v(xdut.xloop.j1) v(xdut.xloop.j2)
+ v(xdut.xloop.xcore.ina) v(xdut.xloop.xcore.inb) v(xdut.xloop.xcore.ra) v(xdut.xloop.xcore.rb)
+ v(xdut.xloop.xcore.fa) v(xdut.xloop.xcore.fb) v(xdut.xloop.inph1) v(xdut.xloop.inph2)
+ v(xdut.xloop.fbph1) v(xdut.xloop.fbph2) v(xdut.xloop.c2ph1) v(xdut.xloop.c2ph2)
* The Rf lines' inner nodes have the extraction's names, which the model bench writes here.
.include model_lines.spice
tran 50n 26.25u
set wr_singlescale
set wr_vecnames
wrdata edges.data v(outp) v(outn) v(inp) v(inn) i(vsense) v(xdut.xloop.j1) v(xdut.xloop.j2)
+ v(xdut.xloop.xcore.ina) v(xdut.xloop.xcore.inb) v(xdut.xloop.xcore.ra) v(xdut.xloop.xcore.rb)
+ v(xdut.xloop.xcore.fa) v(xdut.xloop.xcore.fb) v(xdut.xloop.inph1) v(xdut.xloop.inph2)
+ v(xdut.xloop.fbph1) v(xdut.xloop.fbph2) v(xdut.xloop.c2ph1) v(xdut.xloop.c2ph2)
.include model_lines_write.spice
.endc
.end
