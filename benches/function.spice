wimshunt function: converter shunt current at two levels, chopping from the 2 MHz clock
.include ../build/clkdiv/wimshunt_clkdiv.spice
.include wimshunt_clock_points.spice
.include wimshunt_function.spice
.end
