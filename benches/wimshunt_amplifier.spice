.include wimshunt_variant.spice

* AMPLIFIER
* The ground-side instance stands in the first branch. With it in the .else branch, ngspice drew
* other mismatch values for the same seed, and the ground-side samples changed.
.if (highside == 0)
xdut avdd dvdd 0 inp inn outp outn ibias clk rst_n div0 div1 div2 div3 wimshunt
.else
xdut avdd dvdd 0 inp inn outp outn ibias clk rst_n div0 div1 div2 div3 wimshunt_high
.endif

* CHOPPING RATIO
* N = 16 + 2 divcode, codes 9 to 15 give 32.
.param divcode=2
.param period={min(16+2*divcode,32)*0.5u}
vdiv0 div0 0 {dvdd*(divcode-2*floor(divcode/2))}
vdiv1 div1 0 {dvdd*(floor(divcode/2)-2*floor(divcode/4))}
vdiv2 div2 0 {dvdd*(floor(divcode/4)-2*floor(divcode/8))}
vdiv3 div3 0 {dvdd*floor(divcode/8)}
