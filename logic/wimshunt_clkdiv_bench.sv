// Self-checking bench of the chopping-clock divider against a behavioural reference.
`timescale 1ns/1ps
module wimshunt_clkdiv_bench;

  // PINS AND CLOCK
  localparam int HALF_CLOCK = 250;  // ns, 2 MHz CLK

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] div = 4'd2;
  logic       chop;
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

  // FAILURES
  int unsigned failures = 0;

  function automatic void fail(string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime, what);
  endfunction

  // N = 16 + 2*DIV, held at 32 above code 8; the half period in CLK periods.
  function automatic int half_period(logic [3:0] code);
    int ratio = 16 + 2 * int'(code);
    if (ratio > 32) ratio = 32;
    return ratio / 2;
  endfunction

  function automatic logic [16:0] one_half(logic [3:0] code);
    return 17'(1) << half_period(code);
  endfunction

  function automatic int longest(logic [16:0] halves);
    int length = 0;
    for (int k = 0; k <= 16; k++) if (halves[k]) length = k;
    return length;
  endfunction

  function automatic string listed(logic [16:0] halves);
    string words = "";
    for (int k = 0; k <= 16; k++)
      if (halves[k]) words = {words, words == "" ? "" : " or ", $sformatf("%0d", k)};
    return words;
  endfunction

  // REFERENCE
  // Counts the CLK periods of each CHOP half, one at each falling CLK edge, against the half
  // periods that DIV has asked for since the start of the previous high half, so that a half
  // after a DIV change may follow the old or the new code and nothing else. Reset leaves
  // through two rising edges, and the first low half starts at the falling edge after them.
  typedef enum {HELD, LEAVING, LOW, HIGH} reference_state;

  reference_state state = HELD;
  int             rises;       // rising CLK edges since release
  int             count;       // CLK periods in this half
  int             low_length;  // CLK periods of the last low half
  logic [16:0]    asked_high;  // half periods asked during the last high half
  logic [16:0]    asked_low;   // and during this low half
  logic [16:0]    allowed;
  bit             late;        // this half already reported late
  realtime        last_fall = -1.0;
  int unsigned    periods_checked = 0;

  always @(div)
    if (state == HIGH) asked_high |= one_half(div);
    else if (state != HELD) asked_low |= one_half(div);

  always @(negedge rst_n) begin
    state = HELD;
    #0.001;
    if (chop !== 1'b0) fail("CHOP not low 1 ps after RST_N fell");
  end

  always @(posedge rst_n) begin
    state = LEAVING;
    rises = 0;
    asked_high = '0;
    asked_low = one_half(div);
  end

  always @(posedge clk) if (state == LEAVING) rises++;

  always @(negedge clk) last_fall = $realtime;

  // Every CHOP edge out of reset on a falling CLK edge; none rising in reset.
  always @(chop)
    if (rst_n !== 1'b1) begin
      if (chop !== 1'b0) fail("CHOP rose in reset");
    end else if ($realtime != last_fall)
      fail($sformatf("CHOP edge %0.3f ns after the last falling CLK edge", $realtime - last_fall));

  // Judged 1 ns after each falling CLK edge, once CHOP has settled.
  initial forever begin
    @(negedge clk);
    #1;
    case (state)
      LEAVING:
        if (chop !== 1'b0) fail("CHOP rose before reset left its two flops");
        else if (rises >= 2) begin
          state = LOW;
          count = 0;
          late = 1'b0;
        end
      LOW: begin
        count++;
        allowed = asked_high | asked_low;
        if (chop === 1'b1) begin
          if (count > 16 || !allowed[count])
            fail($sformatf("low half of %0d CLK periods, %s from DIV", count, listed(allowed)));
          low_length = count;
          state = HIGH;
          count = 0;
          late = 1'b0;
          asked_high = one_half(div);
        end else if (count >= longest(allowed) && !late) begin
          fail($sformatf("CHOP still low after %0d CLK periods, %s from DIV", count, listed(allowed)));
          late = 1'b1;
        end
      end
      HIGH: begin
        count++;
        if (chop === 1'b0) begin
          if (count != low_length)
            fail($sformatf("high half of %0d CLK periods after a low half of %0d", count, low_length));
          periods_checked++;
          state = LOW;
          count = 0;
          late = 1'b0;
          asked_low = one_half(div);
        end else if (count >= low_length && !late) begin
          fail($sformatf("CHOP still high after %0d CLK periods, low half %0d", count, low_length));
          late = 1'b1;
        end
      end
      default: ;
    endcase
  end

  // STIMULUS HELPERS
  // A fixed-seed generator of its own, so that every simulator draws the same cases.
  int unsigned seed = 32'd20261219;

  function automatic int draw(int low, int high);
    seed = seed * 32'd1664525 + 32'd1013904223;
    return low + int'((seed >> 8) % (high - low + 1));
  endfunction

  // A delay near the one asked for that ends at least 2 ns from any CLK edge.
  function automatic int off_edges(int delay);
    int phase = (int'(longint'($realtime) % longint'(HALF_CLOCK)) + delay) % HALF_CLOCK;
    if (phase < 2) return delay + 2 - phase;
    if (phase > HALF_CLOCK - 2) return delay + HALF_CLOCK + 2 - phase;
    return delay;
  endfunction

  // Waits for CHOP to go to a level and returns 2 ns after that falling CLK edge.
  task automatic wait_chop(logic level);
    int k;
    for (k = 0; k < 40 && chop === level; k++) begin
      @(negedge clk);
      #2;
    end
    for (k = 0; k < 40 && chop !== level; k++) begin
      @(negedge clk);
      #2;
    end
    if (chop !== level) fail($sformatf("CHOP did not go to %0d within 40 CLK periods", level));
  endtask

  // Waits for two CHOP falling edges, so that the next period starts with DIV settled.
  task automatic settle();
    wait_chop(1'b0);
    wait_chop(1'b0);
  endtask

  // From 2 ns after a falling CLK edge to a point of CLK period k that lies in the low or
  // the high CLK phase, at least 2 ns from either edge.
  task automatic go_to(int k, bit high_phase);
    #(k * 2 * HALF_CLOCK + (high_phase ? HALF_CLOCK : 0) + draw(2, HALF_CLOCK - 2) - 2);
  endtask

  // Releases RST_N 1 ns before a falling CLK edge, midway between rising edges as the
  // transistor benches do, or at a drawn instant between edges.
  task automatic leave_reset(bit like_benches);
    if (like_benches) begin
      @(posedge clk);
      #(HALF_CLOCK - 1);
    end else #(off_edges(draw(2, HALF_CLOCK - 2)));
    rst_n = 1'b1;
  endtask

  // CASES
  // Each code alone: the period and its high half measured from the CHOP edges.
  task automatic every_code();
    realtime start, rise;
    for (int code = 0; code < 16; code++) begin
      div = 4'(code);
      settle();
      start = $realtime;
      wait_chop(1'b1);
      rise = $realtime;
      wait_chop(1'b0);
      if ($realtime - start != 4 * HALF_CLOCK * half_period(div) || rise - start != 2 * HALF_CLOCK * half_period(div))
        fail($sformatf("DIV %0d: period %0.1f ns with %0.1f ns low, expected N %0d", code, $realtime - start,
                       rise - start, 2 * half_period(div)));
    end
  endtask

  // DIV changed in every CLK period of a chopping period, in both CLK phases.
  task automatic change_everywhere(logic [3:0] from, logic [3:0] to);
    for (int point = 0; point < 4 * half_period(from); point++) begin
      div = from;
      settle();
      go_to(point / 2, point[0]);
      div = to;
      settle();
    end
  endtask

  // Reset asserted at every point of a chopping period, held for up to three CLK periods
  // and released between edges.
  task automatic reset_everywhere(logic [3:0] code);
    div = code;
    for (int point = 0; point < 4 * half_period(code); point++) begin
      settle();
      go_to(point / 2, point[0]);
      rst_n = 1'b0;
      repeat (draw(0, 3)) @(posedge clk);
      leave_reset(point % 4 < 2);
    end
    settle();
  endtask

  // CLK stopped at every point of a chopping period for up to 20 us, with reset pulsed or
  // DIV changed while it stands in some of the stops.
  task automatic stop_everywhere(logic [3:0] code, logic [3:0] other);
    for (int point = 0; point < 4 * half_period(code); point++) begin
      div = code;
      settle();
      go_to(point / 2, point[0]);
      clock_on = 1'b0;
      #(draw(1000, 20000));
      case (point % 3)
        1: begin
          rst_n = 1'b0;
          #(draw(100, 2000));
          rst_n = 1'b1;
          #(draw(100, 2000));
        end
        2: begin
          div = other;
          #(draw(100, 2000));
        end
        default: ;
      endcase
      // Restarted off the clock grid, so that no edge races the switch.
      #(off_edges(0));
      clock_on = 1'b1;
      settle();
    end
  endtask

  // SEQUENCE
  // DIV pairs as from and to digits, first pair leftmost; a flat vector, since Icarus takes
  // no array parameter.
  localparam int PAIR_COUNT = 14;
  localparam logic [8*PAIR_COUNT-1:0] PAIRS = {
      8'h01, 8'h10, 8'h23, 8'h32, 8'h07, 8'h70, 8'h08, 8'h80, 8'h2F, 8'hF2, 8'h4C, 8'hC4, 8'h63, 8'h9F};

  function automatic logic [7:0] pair_codes(int pair);
    return PAIRS[8*(PAIR_COUNT-1-pair)+:8];
  endfunction

  logic [7:0] codes;

  initial begin
    #110;
    clock_on = 1'b1;
    repeat (10) @(posedge clk);
    leave_reset(1'b1);

    every_code();
    for (int pair = 0; pair < PAIR_COUNT; pair++) begin
      codes = pair_codes(pair);
      change_everywhere(codes[7:4], codes[3:0]);
    end
    reset_everywhere(4'd0);
    reset_everywhere(4'd2);
    reset_everywhere(4'd11);
    stop_everywhere(4'd2, 4'd5);
    stop_everywhere(4'd8, 4'd1);
    every_code();

    if (periods_checked < 1000) fail($sformatf("only %0d chopping periods checked", periods_checked));
    $display("chopping periods checked: %0d", periods_checked);
    $display("failures = %0d", failures);
    $finish;
  end

  // A bench that stops here prints no summary, and its runner fails.
  initial begin
    #1s;
    $display("bench stopped by its watchdog at %0.3f ns", $realtime);
    $finish;
  end

endmodule
