* SHUNT AND KELVIN TRACES
* The load current enters shp and returns through the shunt to the common-mode source at shn.
rshunt shp shn 10m
vsense shp shpsense 0
rtracep shpsense inp 1
rtracen shn inn 1

* CONVERTER CLOCK THROUGH A KIT BUFFER
vclock clocksource 0 pulse(0 {dvdd} 0.1n 1n 1n 249n 500n)
xclockbuffer clk clocksource dvdd 0 sg13g2_buf_1

* TIME POINTS THROUGH EVERY CLOCK EDGE
* Breakpoints every 0.1 ns over the first 2 ns of each CLK edge. Without them ngspice
* steps into an edge too coarsely, the standard cells stop converging and the run ends
* with "timestep too small". Every 0.2 ns was not enough at slow_cold with the replica
* strings in the core. The source drives nothing but its own resistor.
vedges edges 0 pwl(0 0 0.1n 1 0.2n 0 0.3n 1 0.4n 0 0.5n 1 0.6n 0 0.7n 1 0.8n 0 0.9n 1 1.0n 0
+ 1.1n 1 1.2n 0 1.3n 1 1.4n 0 1.5n 1 1.6n 0 1.7n 1 1.8n 0 1.9n 1 2.0n 0 250n 0 r=0)
redges edges 0 1meg

* BIAS CURRENT FROM THE HOST
vibias host 0 {vdd}
iibias host ibias 1u
ribias host ibias 100meg

* SAMPLING LOADS
xloadp outp 0 cap_cmim w=36u l=36u
xloadn outn 0 cap_cmim w=36u l=36u
