* CONVERTER CLOCK FOR THE DIVIDER IN ICARUS
* In the transient benches with the divider in Icarus, CLK reaches nothing but the divider's
* input bridge, whose one threshold is DVDD/2. A sine through that threshold crosses it 1 ns
* after each edge of the square clock starts, and has no corners, so the solver keeps its
* long steps through 19 CLK edges in 20, where the square clock and its buffer cost about
* two thirds of the time points of a run. The bridge sees a crossing at the first time
* point after it, so a forced time point 0.1 ns after each falling crossing that turns CHOP
* keeps every chopping edge where the square clock puts it. The chopping period defaults to
* N = 20, and a bench that sets another ratio redefines chopping after this file.
vclock clk 0 sin({dvdd/2} {dvdd/2} 2meg 0 0 -0.72)
.param chopping=10u
vturns turns 0 pulse(0 1 {1.2511u+chopping/2} 0.1n 0.1n 20n {chopping/2})
rturns turns 0 1meg
