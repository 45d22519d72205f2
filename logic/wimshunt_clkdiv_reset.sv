// Reset test of the chopping-clock divider: counts CHOP samples that are unknown after reset.
`timescale 1ns/1ps
module wimshunt_clkdiv_reset;

  // PINS AND CLOCK
  localparam int HALF_CLOCK = 250;  // ns, 2 MHz CLK
  localparam int CLOCK = 2 * HALF_CLOCK;

  // No initial values: the pins and every flop start unknown.
  logic       clk;
  logic       rst_n;
  logic [3:0] div;
  wire        chop;
  bit         clock_on = 1'b0;

  wimshunt_clkdiv divider (
      .clk  (clk),
      .rst_n(rst_n),
      .div  (div),
      .chop (chop)
  );

  // Edges on a fixed 250 ns grid; a stopped clock holds its level.
  initial forever begin
    #HALF_CLOCK;
    if (clock_on) clk = !clk;
  end

  // SAMPLES
  // Every 37 ns from the first assertion of reset, on times that never meet a CLK edge or
  // a pin change.
  bit          counting = 1'b0;
  int unsigned samples = 0;
  int unsigned unknown = 0;

  initial begin
    #1.5;
    forever begin
      if (counting) begin
        samples++;
        if ($isunknown(chop)) unknown++;
      end
      #37;
    end
  end

  // Releases RST_N 1 ns before a falling CLK edge, midway between rising edges.
  task automatic leave_reset();
    @(posedge clk);
    #(HALF_CLOCK - 1);
    rst_n = 1'b1;
  endtask

  // SEQUENCE
  initial begin
    // DIV set and reset asserted while CLK is still unknown.
    #20;
    div = 4'd2;
    #20;
    rst_n = 1'b0;
    counting = 1'b1;
    #400;

    // CLK stopped low in reset, then running, then reset released.
    clk = 1'b0;
    #1000;
    clock_on = 1'b1;
    repeat (5) @(posedge clk);
    leave_reset();
    #(4 * 20 * CLOCK);

    // Reset in mid-period with CLK running, at the longest ratio.
    div = 4'd15;
    #(2 * 32 * CLOCK + 123);
    rst_n = 1'b0;
    #(3 * CLOCK + 77);
    leave_reset();
    #(3 * 32 * CLOCK);

    // Reset asserted and released with CLK stopped high, then CLK restarted.
    @(posedge clk);
    #100;
    clock_on = 1'b0;
    #500;
    rst_n = 1'b0;
    #2000;
    rst_n = 1'b1;
    #2000;
    clock_on = 1'b1;
    #(3 * 32 * CLOCK);

    // Reset asserted with CLK stopped low, DIV changed in reset, CLK restarted in reset.
    @(negedge clk);
    #100;
    clock_on = 1'b0;
    #500;
    rst_n = 1'b0;
    div = 4'd0;
    #2000;
    clock_on = 1'b1;
    #3000;
    leave_reset();
    #(4 * 16 * CLOCK);

    // A short reset between two edges at code 8, released at once.
    div = 4'd8;
    #(2 * 32 * CLOCK + 61);
    rst_n = 1'b0;
    #90;
    rst_n = 1'b1;
    #(3 * 32 * CLOCK);

    $display("reset test: %0d unknown outputs in %0d samples", unknown, samples);
    $finish;
  end

endmodule
