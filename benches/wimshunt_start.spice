* OPERATING POINT AT FULL SUPPLY
* The measurement benches start with both supplies up and reset held, and release reset
* at 0.25 us, midway between two rising CLK edges, so that every view of the divider takes
* the same CLK edge as its first. While the supplies ramp, the nodes behind the open
* choppers float and ngspice stops, so the start-up bench alone judges power-up. The
* guesses put the outputs at AVDD/2 and the level shifter in its reset state.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(xdut.xloop.xphasegen.shiftlow)={vdd} v(xdut.xloop.xphasegen.shifthigh)=0
* The inner nodes of the ground-side core's replica strings touch nothing but the strings'
* own channels. Without a guess at J the operating point failed at fast_hot and vcm 0 V.
* A record of the ground-side amplifier with another core sets replicas to 0.
.param vstring={(20*vcm+vdd/2)/21} replicas=1
.if (highside == 0 && replicas == 1)
.nodeset v(xdut.xloop.xcore.sa1)={vstring} v(xdut.xloop.xcore.sa2)={vstring} v(xdut.xloop.xcore.sa3)={vstring}
.nodeset v(xdut.xloop.xcore.sa4)={vstring} v(xdut.xloop.xcore.sa5)={vstring} v(xdut.xloop.xcore.sa6)={vstring}
.nodeset v(xdut.xloop.xcore.sb1)={vstring} v(xdut.xloop.xcore.sb2)={vstring} v(xdut.xloop.xcore.sb3)={vstring}
.nodeset v(xdut.xloop.xcore.sb4)={vstring} v(xdut.xloop.xcore.sb5)={vstring} v(xdut.xloop.xcore.sb6)={vstring}
.endif
vreset rst_n 0 pwl(0 0 0.25u 0 0.251u {dvdd})
