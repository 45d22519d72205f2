* TIME POINTS THROUGH EVERY CLOCK EDGE
* Breakpoints every 0.1 ns over the first 2 ns of each CLK edge. Without them ngspice
* steps into an edge too coarsely, the standard cells stop converging and the run ends
* with "timestep too small". Every 0.2 ns was not enough at slow_cold with the replica
* strings in the core. The source drives nothing but its own resistor.
vedges edges 0 pwl(0 0 0.1n 1 0.2n 0 0.3n 1 0.4n 0 0.5n 1 0.6n 0 0.7n 1 0.8n 0 0.9n 1 1.0n 0
+ 1.1n 1 1.2n 0 1.3n 1 1.4n 0 1.5n 1 1.6n 0 1.7n 1 1.8n 0 1.9n 1 2.0n 0 250n 0 r=0)
redges edges 0 1meg

* TIME POINTS THROUGH EVERY PHASE CHANGE
* Reset released at 0.25 us puts the chopping edges on the falling CLK edges at 6.25 us
* and every 5 us after (N = 20), and the phases change 3 to 17 ns later. Breakpoints every
* 0.2 ns there, from a source that drives only its own resistor: without them a run with
* the divider's transistors stops with "timestep too small" as the phase drivers switch.
vphases phases 0 pwl(0 0 1.25u 0 1253.0n 0 1253.2n 1 1253.4n 0 1253.6n 1 1253.8n 0 1254.0n 1
+ 1254.2n 0 1254.4n 1 1254.6n 0 1254.8n 1 1255.0n 0 1255.2n 1 1255.4n 0 1255.6n 1 1255.8n 0
+ 1256.0n 1 1256.2n 0 1256.4n 1 1256.6n 0 1256.8n 1 1257.0n 0 1257.2n 1 1257.4n 0 1257.6n 1
+ 1257.8n 0 1258.0n 1 1258.2n 0 1258.4n 1 1258.6n 0 1258.8n 1 1259.0n 0 1259.2n 1 1259.4n 0
+ 1259.6n 1 1259.8n 0 1260.0n 1 1260.2n 0 1260.4n 1 1260.6n 0 1260.8n 1 1261.0n 0 1261.2n 1
+ 1261.4n 0 1261.6n 1 1261.8n 0 1262.0n 1 1262.2n 0 1262.4n 1 1262.6n 0 1262.8n 1 1263.0n 0
+ 1263.2n 1 1263.4n 0 1263.6n 1 1263.8n 0 1264.0n 1 1264.2n 0 1264.4n 1 1264.6n 0 1264.8n 1
+ 1265.0n 0 1265.2n 1 1265.4n 0 1265.6n 1 1265.8n 0 1266.0n 1 1266.2n 0 1266.4n 1 1266.6n 0
+ 1266.8n 1 1267.0n 0 1267.2n 0 6.25u 0 r=1.25u)
rphases phases 0 1meg
