* CONVERTER CLOCK THROUGH A KIT BUFFER
* A 2 MHz square wave with 1 ns edges, buffered by a kit cell on DVDD, as the host drives
* CLK. It crosses DVDD/2 about 0.6 ns after each edge starts.
vclock clocksource 0 pulse(0 {dvdd} 0.1n 1n 1n 249n 500n)
xclockbuffer clk clocksource dvdd 0 sg13g2_buf_1
