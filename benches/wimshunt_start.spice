* OPERATING POINT AT FULL SUPPLY
* The measurement benches start with both supplies up and reset held, and release reset
* at 0.75 us, midway between two rising CLK edges, so that every view of the divider takes
* the same CLK edge as its first. While the supplies ramp, the nodes behind the open
* choppers float and ngspice stops, so the start-up bench alone judges power-up. The
* guesses put the outputs at AVDD/2 and the level shifter in its reset state.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(xdut.xloop.xphasegen.shiftlow)={vdd} v(xdut.xloop.xphasegen.shifthigh)=0
* The inner nodes of the core's replica strings touch nothing but the strings' own channels.
* Without a guess at J the operating point failed at fast_hot and vcm 0 V.
.param vstring={(20*vcm+vdd/2)/21}
.nodeset v(xdut.xloop.xcore.sa1)={vstring} v(xdut.xloop.xcore.sa2)={vstring} v(xdut.xloop.xcore.sa3)={vstring}
.nodeset v(xdut.xloop.xcore.sa4)={vstring} v(xdut.xloop.xcore.sa5)={vstring} v(xdut.xloop.xcore.sa6)={vstring}
.nodeset v(xdut.xloop.xcore.sb1)={vstring} v(xdut.xloop.xcore.sb2)={vstring} v(xdut.xloop.xcore.sb3)={vstring}
.nodeset v(xdut.xloop.xcore.sb4)={vstring} v(xdut.xloop.xcore.sb5)={vstring} v(xdut.xloop.xcore.sb6)={vstring}
vreset rst_n 0 pwl(0 0 0.75u 0 0.751u {dvdd})

* TIME POINTS THROUGH EVERY PHASE CHANGE
* Reset released at 0.75 us puts the chopping edges on the falling CLK edges at 6.75 us
* and every 5 us after (N = 20), and the phases change 3 to 17 ns later. Breakpoints every
* 0.2 ns there, from a source that drives only its own resistor: without them a run with
* the divider's transistors stops with "timestep too small" as the phase drivers switch.
vphases phases 0 pwl(0 0 1.75u 0 1753.0n 0 1753.2n 1 1753.4n 0 1753.6n 1 1753.8n 0 1754.0n 1
+ 1754.2n 0 1754.4n 1 1754.6n 0 1754.8n 1 1755.0n 0 1755.2n 1 1755.4n 0 1755.6n 1 1755.8n 0
+ 1756.0n 1 1756.2n 0 1756.4n 1 1756.6n 0 1756.8n 1 1757.0n 0 1757.2n 1 1757.4n 0 1757.6n 1
+ 1757.8n 0 1758.0n 1 1758.2n 0 1758.4n 1 1758.6n 0 1758.8n 1 1759.0n 0 1759.2n 1 1759.4n 0
+ 1759.6n 1 1759.8n 0 1760.0n 1 1760.2n 0 1760.4n 1 1760.6n 0 1760.8n 1 1761.0n 0 1761.2n 1
+ 1761.4n 0 1761.6n 1 1761.8n 0 1762.0n 1 1762.2n 0 1762.4n 1 1762.6n 0 1762.8n 1 1763.0n 0
+ 1763.2n 1 1763.4n 0 1763.6n 1 1763.8n 0 1764.0n 1 1764.2n 0 1764.4n 1 1764.6n 0 1764.8n 1
+ 1765.0n 0 1765.2n 1 1765.4n 0 1765.6n 1 1765.8n 0 1766.0n 1 1766.2n 0 1766.4n 1 1766.6n 0
+ 1766.8n 1 1767.0n 0 1767.2n 0 6.75u 0 r=1.75u)
rphases phases 0 1meg
