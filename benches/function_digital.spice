wimshunt function with the divider's gate netlist in Icarus, for the main job
.include ../spice/wimshunt_clkdiv_digital.spice
.include wimshunt_function.spice
.end
