.include wimshunt_chopper.spice
.include wimshunt_core_high.spice
.include wimshunt_ota_high.spice
.include wimshunt_cmfb_high.spice
.include wimshunt_bias_high.spice
.include wimshunt_phasegen.spice

.subckt wimshunt_high avdd dvdd vss inp inn outp outn ibias clk rst_n div0 div1 div2 div3
xclkdiv clk rst_n div0 div1 div2 div3 chop dvdd vss wimshunt_clkdiv
xloop avdd dvdd vss inp inn outp outn outp outn ibias chop wimshunt_loop_high
.ends wimshunt_high

* The loop is its own level for the stability bench, as in the ground-side amplifier.
.subckt wimshunt_loop_high avdd dvdd vss inp inn otap otan outp outn ibias chop

* PHASES
xphasegen chop dvdd inph1 inph1b inph2 inph2b fbph1 fbph1b fbph2 fbph2b vgph1 vgph1b vgph2 vgph2b
+ c1ph1 c1ph1b c1ph2 c1ph2b c2ph1 c2ph1b c2ph2 c2ph2b avdd vss wimshunt_phasegen

* SIGNAL PATH
xcore inp inn j1 j2 outp outn inph1 inph1b inph2 inph2b fbph1 fbph1b fbph2 fbph2b avdd vss wimshunt_core_high
xota j1 j2 otap otan cmc vbn vbp vfold vcn vcp vgph1 vgph1b vgph2 vgph2b
+ c1ph1 c1ph1b c1ph2 c1ph2b c2ph1 c2ph1b c2ph2 c2ph2b avdd vss wimshunt_ota_high
xcmfb outp outn cmc vbn vcn avdd vss wimshunt_cmfb_high
xbias ibias vbn vbp vfold vcn vcp avdd vss wimshunt_bias_high

* WIRE LOADS
* As in the ground-side loop: phase lines across the resistor array, J and the outputs.
xwinph1 inph1 vss cparasitic c=25f
xwinph1b inph1b vss cparasitic c=25f
xwinph2 inph2 vss cparasitic c=25f
xwinph2b inph2b vss cparasitic c=25f
xwfbph1 fbph1 vss cparasitic c=25f
xwfbph1b fbph1b vss cparasitic c=25f
xwfbph2 fbph2 vss cparasitic c=25f
xwfbph2b fbph2b vss cparasitic c=25f
xwj1 j1 vss cparasitic c=10f
xwj2 j2 vss cparasitic c=10f
xwoutp outp vss cparasitic c=40f
xwoutn outn vss cparasitic c=40f

.ends wimshunt_loop_high
