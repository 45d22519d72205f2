* TIME POINTS THROUGH EVERY CLOCK EDGE
* Breakpoints every 0.1 ns over the first 2 ns of each CLK edge. Without them ngspice
* steps into an edge too coarsely, the standard cells stop converging and the run ends
* with "timestep too small". Every 0.2 ns was not enough at slow_cold with the replica
* strings in the core. The source drives nothing but its own resistor.
vedges edges 0 pwl(0 0 0.1n 1 0.2n 0 0.3n 1 0.4n 0 0.5n 1 0.6n 0 0.7n 1 0.8n 0 0.9n 1 1.0n 0
+ 1.1n 1 1.2n 0 1.3n 1 1.4n 0 1.5n 1 1.6n 0 1.7n 1 1.8n 0 1.9n 1 2.0n 0 250n 0 r=0)
redges edges 0 1meg
