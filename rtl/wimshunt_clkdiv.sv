// Divides the converter clock by N = 16 + 2*DIV into the 50 % duty chopping clock.
module wimshunt_clkdiv (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] div,
    output logic       chop
);

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       running;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign running = reset_sync[1];

  // UP AND DOWN COUNTER
  // COUNT rises while CHOP is low and falls back to zero while it is high,
  // so the second half of a period always repeats the first. CODE takes DIV
  // at the first rising edge of each period, so that a change of DIV gives
  // a whole period at the old ratio or at the new one. Read at every edge,
  // a code lowered late in the low half would turn it at the count reached,
  // between the two ratios.
  logic [4:0] count;
  logic [3:0] code;    // DIV of the running period
  logic [4:0] top;     // half period in CLK periods, codes 9 to 15 as 8
  logic       turn;

  assign top  = code[3] ? 5'd16 : 5'd8 + {2'b00, code[2:0]};
  assign turn = chop ? (count == 5'd0) : (count >= top);

  always_ff @(posedge clk or negedge running)
    if (!running)  count <= 5'd0;
    else if (chop) count <= count - 5'd1;
    else           count <= count + 5'd1;

  always_ff @(posedge clk or negedge running)
    if (!running)                    code <= 4'd0;
    else if (!chop && count == 5'd0) code <= div;

  // CHOP RETIMING
  // Toggles on the falling edge inside the turning count, so every CHOP
  // edge lies midway between two rising CLK edges.
  always_ff @(negedge clk or negedge running)
    if (!running)  chop <= 1'b0;
    else if (turn) chop <= !chop;

endmodule
