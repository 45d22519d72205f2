* The divider's gate netlist (Yosys, kit cell models) in Icarus, through ngspice's d_cosim.
* The .vvp is built by make, and $ROOT is the project's root in a sign-off run.

.subckt wimshunt_clkdiv clk rst_n div0 div1 div2 div3 chop dvdd vss

* INPUT BRIDGES
* One threshold at DVDD/2. With in_low below in_high, a time point inside a CLK edge
* reaches the flops as an unknown clock, and they stay unknown.
ainputs [clk rst_n div0 div1 div2 div3] [dclk drst_n ddiv0 ddiv1 ddiv2 ddiv3] threshold
.model threshold adc_bridge(in_low={dvdd/2} in_high={dvdd/2})

* GATE NETLIST IN ICARUS
alogic [dclk drst_n ddiv0 ddiv1 ddiv2 ddiv3] [dchop] divider
.model divider d_cosim simulation="ivlng" sim_args=["$ROOT/build/clkdiv/wimshunt_clkdiv.vvp"]

* OUTPUT THROUGH A KIT BUFFER
* The bridge is an ideal source with 1 ns edges, so a kit cell on DVDD gives CHOP a real edge.
aoutput [dchop] [chopideal] level
.model level dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n)
xchopbuffer chop chopideal dvdd vss sg13g2_buf_1

.ends wimshunt_clkdiv
