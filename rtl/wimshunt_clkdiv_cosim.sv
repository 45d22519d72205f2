// Scalar-port shell of the divider's gate netlist for ngspice's d_cosim.
`timescale 1ns/1ps
module wimshunt_clkdiv_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic div0,
    input  logic div1,
    input  logic div2,
    input  logic div3,
    output logic chop
);

  wimshunt_clkdiv divider (
      .clk  (clk),
      .rst_n(rst_n),
      .div  ({div3, div2, div1, div0}),
      .chop (chop)
  );

endmodule
