// Real-number model of wimshunt: the divider, the DEM network in each phase and the chopped OTA.
`timescale 1ps/1ps
module wimshunt_model;

  // QUANTITIES
  // Each fitted quantity is c0 + c1 x + c2 x^2 + vd (d0 + d1 x + d2 x^2) + ca (AVDD - avdd0),
  // where vd is the shunt voltage and x the distance of the quantity's own voltage from the
  // fit's centre: the switch's source for CH_IN, the input common mode for the others.
  localparam int NODES = 13;                     // in, J, r, nine line nodes, far end
  localparam int RON_IN = 0;                     // [leg][phase], 4
  localparam int RIN = 4;                        // [leg], 2
  localparam int RREP = 6;                       // [leg], 2
  localparam int RUNIT = 8;                      // [leg][unit], 20
  localparam int RON_FB = 28;                    // [leg][phase], 4
  localparam int VOCM = 32;
  localparam int OFFSET = 33;                    // [phase], 2
  localparam int CHARGE = 35;                    // [direction], rising CHOP first, 2
  localparam int QUANTITIES = 37;

  real coef [QUANTITIES][7];
  bit  known [QUANTITIES];
  real scalar [string];

  function automatic string quantity_name(int index);
    string leg;
    if (index < RIN) return $sformatf("ron_in_%s%0d", (index / 2 != 0) ? "b" : "a", index % 2 + 1);
    if (index < RREP) return $sformatf("rin_%s", (index - RIN != 0) ? "b" : "a");
    if (index < RUNIT) return $sformatf("rrep_%s", (index - RREP != 0) ? "b" : "a");
    if (index < RON_FB) begin
      leg = ((index - RUNIT) / 10 != 0) ? "b" : "a";
      return $sformatf("runit_%s%0d", leg, (index - RUNIT) % 10 + 1);
    end
    if (index < VOCM) return $sformatf("ron_fb_%s%0d", ((index - RON_FB) / 2 != 0) ? "b" : "a", (index - RON_FB) % 2 + 1);
    if (index == VOCM) return "vocm";
    if (index < CHARGE) return $sformatf("offset_%0d", index - OFFSET + 1);
    return (index == CHARGE) ? "charge_rise" : "charge_fall";
  endfunction

  function automatic real value_of(int index, real x, real vd, real supply);
    return coef[index][0] + x * (coef[index][1] + x * coef[index][2])
           + vd * (coef[index][3] + x * (coef[index][4] + x * coef[index][5])) + supply * coef[index][6];
  endfunction

  function automatic real get(string name);
    if (!scalar.exists(name)) begin
      $display("model error: no value for %s", name);
      $fatal(1);
    end
    return scalar[name];
  endfunction

  // READING
  // Lines of a name and seven numbers; a scalar uses the first alone.
  task automatic read_values(string path);
    int    fd, count;
    string name;
    real   v [7];
    bit    found;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("model error: cannot open %s", path);
      $fatal(1);
    end
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f %f %f %f %f %f %f\n", name, v[0], v[1], v[2], v[3], v[4], v[5], v[6]);
      if (count <= 0) continue;
      if (count != 8) begin
        $display("model error: %s: unreadable line at %s", path, name);
        $fatal(1);
      end
      found = 0;
      for (int index = 0; index < QUANTITIES; index++)
        if (quantity_name(index) == name) begin
          for (int k = 0; k < 7; k++) coef[index][k] = v[k];
          known[index] = 1;
          found = 1;
        end
      if (!found) scalar[name] = v[0];
    end
    $fclose(fd);
  endtask

  // DIVIDER
  logic       clk, rst_n, chop;
  logic [3:0] div;

  wimshunt_clkdiv divider (.clk(clk), .rst_n(rst_n), .div(div), .chop(chop));

  // STATE
  real v [2][NODES];                             // node voltages of legs a and b
  real y;                                        // OUTP - OUTN
  real t;                                        // seconds
  real cap [NODES];                              // to VSS
  real c_bridge;                                 // J to far end
  real delay [3][2][2];                          // [CH_IN, CH_FB, CH2][rise, fall][off, on]

  // SOLVER
  // Backward Euler on the nodal equations of one leg, (C/dt + G) v = C/dt v_old + i. The
  // matrix is tridiagonal but for the bridge from J to the far end, so each row keeps its
  // diagonal, the next column and the far end's column while it is eliminated.
  localparam int FAR = NODES - 1;
  real a [NODES][NODES];
  real b [NODES];

  task automatic solve_leg(input int leg);
    real factor;
    int  row;
    for (int k = 0; k < FAR; k++)
      for (int pass = 0; pass < 2; pass++) begin
        row = (pass == 0) ? k + 1 : FAR;
        if (pass == 1 && row == k + 1) continue;
        if (a[row][k] == 0.0) continue;
        factor = a[row][k] / a[k][k];
        a[row][k] = 0.0;
        if (k + 1 != FAR) a[row][k + 1] -= factor * a[k][k + 1];
        a[row][FAR] -= factor * a[k][FAR];
        b[row] -= factor * b[k];
      end
    v[leg][FAR] = b[FAR] / a[FAR][FAR];
    for (int m = FAR - 1; m >= 0; m--) begin
      v[leg][m] = b[m] - a[m][FAR] * v[leg][FAR];
      if (m + 1 != FAR) v[leg][m] -= a[m][m + 1] * v[leg][m + 1];
      v[leg][m] /= a[m][m];
    end
  endtask

  task automatic conductance(input int m, input int n, input real g);
    a[m][m] += g;
    a[n][n] += g;
    a[m][n] -= g;
    a[n][m] -= g;
  endtask

  // One leg over one step. source and far are the voltages that CH_IN and CH_FB connect, with
  // their conductances (zero while open). charge goes onto J.
  task automatic step_leg(input int leg, input real dt, input real x, input real vd, input real supply,
                          input real source, input real g_in, input real far, input real g_fb, input real charge);
    for (int m = 0; m < NODES; m++) begin
      b[m] = 0.0;
      for (int n = 0; n < NODES; n++) a[m][n] = 0.0;
    end

    // CAPACITANCE
    for (int m = 0; m < NODES; m++) begin
      a[m][m] += cap[m] / dt;
      b[m] += cap[m] / dt * v[leg][m];
    end
    a[1][1] += c_bridge / dt;
    a[NODES - 1][NODES - 1] += c_bridge / dt;
    a[1][NODES - 1] -= c_bridge / dt;
    a[NODES - 1][1] -= c_bridge / dt;
    b[1] += c_bridge / dt * (v[leg][1] - v[leg][NODES - 1]) + charge / dt;
    b[NODES - 1] -= c_bridge / dt * (v[leg][1] - v[leg][NODES - 1]);

    // RESISTORS AND SWITCHES
    a[0][0] += g_in;
    b[0] += g_in * source;
    conductance(0, 1, 1.0 / value_of(RIN + leg, x, vd, supply));
    conductance(1, 2, 1.0 / value_of(RREP + leg, x, vd, supply));
    for (int unit = 0; unit < 10; unit++)
      conductance(2 + unit, 3 + unit, 1.0 / value_of(RUNIT + 10 * leg + unit, x, vd, supply));
    a[NODES - 1][NODES - 1] += g_fb;
    b[NODES - 1] += g_fb * far;

    solve_leg(leg);
  endtask

  // RUN
  // Phase of each chopper: 1 or 2 while on, 0 in its dead time. A chopping edge at time te
  // opens the old phase at te + off and closes the new one at te + on, both measured.
  localparam int CH_IN = 0, CH_FB = 1, CH2 = 2;
  string chopper_names [3] = '{"in", "fb", "ota"};
  string switch_names [2] = '{"off", "on"};
  string direction_names [2] = '{"rise", "fall"};
  int    phase_in, phase_fb, phase_ota;
  real   edge_time;
  bit    edge_rising;
  bit    charge_due;

  function automatic int chopper_phase(int chopper, real now);
    int direction;
    direction = edge_rising ? 0 : 1;
    if (edge_time < 0) return 1;
    if (now < edge_time + delay[chopper][direction][0] - 1e-15) return edge_rising ? 1 : 2;
    if (now < edge_time + delay[chopper][direction][1] - 1e-15) return 0;
    return edge_rising ? 2 : 1;
  endfunction

  // Next switching instant of any chopper after now, or a large time.
  function automatic real next_switch(real now);
    real best, at;
    int direction;
    best = 1.0;
    if (edge_time < 0) return best;
    direction = edge_rising ? 0 : 1;
    for (int chopper = 0; chopper < 3; chopper++)
      for (int k = 0; k < 2; k++) begin
        at = edge_time + delay[chopper][direction][k];
        if (at > now + 1e-15 && at < best) best = at;
      end
    return best;
  endfunction

  initial begin
    string params_path, run_path, out_path;
    real   vcm0, avdd0, vcm, avdd, vd, x, supply, vocm, outp, outn, vinp, vinn, vcm_base, avdd_base;
    real   tone, supply_tone, freq, vd_held, vd_step, step_at, stop, print_step;
    real   coarse, fine, fine_window, next_print, next_clock, wu, a0, dt, t_next, u, charge, sign;
    real   window_start, window_stop, omega, line_cos, line_sin, y_last, a_from, a_to;
    real   tone_start, clock_stop, slope, supply_slope, rate [2], supply_rate [2], switch_at;
    int    fd, divcode;
    bit    clock_high;

    if (!$value$plusargs("params=%s", params_path) || !$value$plusargs("run=%s", run_path)
        || !$value$plusargs("out=%s", out_path)) begin
      $display("model error: usage +params=FILE +run=FILE +out=FILE");
      $fatal(1);
    end
    read_values(params_path);
    read_values(run_path);
    for (int index = 0; index < QUANTITIES; index++)
      if (!known[index]) begin
        $display("model error: no value for %s", quantity_name(index));
        $fatal(1);
      end

    // STIMULUS
    vcm0 = get("vcm0");
    avdd0 = get("avdd0");
    vcm = get("vcm");
    avdd = get("avdd");
    tone = get("tone");
    supply_tone = get("supply_tone");
    freq = get("frequency");
    vd_held = get("vd_held");
    vd_step = get("vd_step");
    step_at = get("step_at");
    stop = get("stop");
    print_step = get("print_step");
    divcode = int'(get("divcode"));
    if (supply_tone != 0.0 && get("supply_fitted") == 0.0) begin
      $display("model error: a supply tone needs parameters fitted against AVDD");
      $fatal(1);
    end
    wu = get("unity_gain");
    a0 = get("open_loop_gain");
    window_start = get("window_start");
    window_stop = get("window_stop");
    tone_start = get("tone_start");
    clock_stop = get("clock_stop");
    rate[0] = get("offset_rate_1");
    rate[1] = get("offset_rate_2");
    supply_rate[0] = get("supply_rate_1");
    supply_rate[1] = get("supply_rate_2");
    omega = 2.0 * 3.14159265358979 * freq;
    coarse = 5e-9;
    fine = 1e-9;
    fine_window = 40e-9;

    // CAPACITANCE AND TIMING
    cap[0] = get("c_in");
    cap[1] = get("c_j");
    cap[2] = get("c_line") / 2 + get("c_string");
    for (int m = 3; m < NODES - 1; m++) cap[m] = get("c_line");
    cap[NODES - 1] = get("c_line") / 2 + get("c_far");
    c_bridge = get("c_bridge");
    foreach (delay[chopper, direction, k])
      delay[chopper][direction][k] = get({chopper_names[chopper], "_", switch_names[k], "_", direction_names[direction]});

    // START
    // Reset held, both legs at the static solution of phase 1 found by running to rest.
    div = divcode[3:0];
    rst_n = 0;
    clk = 0;
    edge_time = -1.0;
    charge_due = 0;
    for (int leg = 0; leg < 2; leg++)
      for (int m = 0; m < NODES; m++) v[leg][m] = vcm;
    y = 0.0;
    t = 0.0;
    next_print = 0.0;
    next_clock = 0.0;
    clock_high = 0;
    fd = $fopen(out_path, "w");
    $fwrite(fd, "time v(outp) v(outn) v(shp) v(shn) ph1\n");

    // Settle before time zero with the inputs at their starting values.
    for (int k = 0; k < 4000; k++) begin
      x = vcm - vcm0;
      vocm = value_of(VOCM, x, vd_held, avdd - avdd0);
      step_leg(0, coarse, x, vd_held, avdd - avdd0, vcm + vd_held,
               1.0 / value_of(RON_IN + 0, vcm + vd_held - vcm0, vd_held, avdd - avdd0), vocm - y / 2,
               1.0 / value_of(RON_FB + 0, x, vd_held, avdd - avdd0), 0.0);
      step_leg(1, coarse, x, vd_held, avdd - avdd0, vcm,
               1.0 / value_of(RON_IN + 2, x, vd_held, avdd - avdd0), vocm + y / 2,
               1.0 / value_of(RON_FB + 2, x, vd_held, avdd - avdd0), 0.0);
      u = v[0][1] - v[1][1] - value_of(OFFSET, x, vd_held, avdd - avdd0);
      y += coarse * wu * (u - y / a0);
    end

    line_cos = 0.0;
    line_sin = 0.0;
    vcm_base = vcm;
    avdd_base = avdd;
    while (t < stop - 1e-15) begin
      // INPUTS AT THIS TIME
      if (t >= tone_start) begin
        vcm = vcm_base + tone * $sin(omega * (t - tone_start));
        avdd = avdd_base + supply_tone * $sin(omega * (t - tone_start));
        slope = tone * omega * $cos(omega * (t - tone_start));
        supply_slope = supply_tone * omega * $cos(omega * (t - tone_start));
      end else begin
        slope = 0.0;
        supply_slope = 0.0;
      end
      vd = (t < step_at) ? vd_held : (t < step_at + 1e-6) ? vd_held + (vd_step - vd_held) * (t - step_at) / 1e-6 : vd_step;
      vinp = vcm + vd;
      vinn = vcm;
      x = vcm - vcm0;
      supply = avdd - avdd0;
      vocm = value_of(VOCM, x, vd, supply);
      outp = vocm + y / 2;
      outn = vocm - y / 2;

      // PRINT
      if (t >= next_print - 1e-15) begin
        $fwrite(fd, "%.12e %.12e %.12e %.12e %.12e %.12e\n", t, outp, outn, vinp, vinn,
                (phase_in == 1) ? avdd : 0.0);
        next_print += print_step;
      end

      // CLOCK AND RESET
      if (t >= next_clock - 1e-15) begin
        clock_high = !clock_high && t < clock_stop;
        clk = clock_high;
        rst_n = (t > 0.25e-6);
        #1;
        if (!clock_high && chop != edge_rising && rst_n) begin
          edge_rising = chop;
          edge_time = t;
          charge_due = 1;
        end
        next_clock += 250e-9;
      end
      if (t > 0.25e-6 && !rst_n) begin
        rst_n = 1;
        #1;
      end

      // PHASES
      // The charge of an edge goes onto J as CH_IN opens.
      phase_in = chopper_phase(CH_IN, t);
      phase_fb = chopper_phase(CH_FB, t);
      phase_ota = chopper_phase(CH2, t);
      charge = 0.0;
      if (charge_due && t >= edge_time + delay[CH_IN][edge_rising ? 0 : 1][0] - 1e-15) begin
        charge = value_of(edge_rising ? CHARGE : CHARGE + 1, x, vd, supply);
        charge_due = 0;
      end

      // STEP
      // Steps end on every print, clock and switching instant.
      dt = (edge_time >= 0 && t - edge_time < fine_window) ? fine : coarse;
      t_next = t + dt;
      if (t_next > next_print) t_next = next_print;
      if (t_next > next_clock) t_next = next_clock;
      switch_at = next_switch(t);
      if (t_next > switch_at) t_next = switch_at;
      if (t_next > stop) t_next = stop;
      dt = t_next - t;
      if (dt <= 0) dt = 1e-15;

      // Leg a takes INP in phase 1 and ends on OUTN; leg b the other way round.
      step_leg(0, dt, x, vd, supply, phase_in == 2 ? vinn : vinp,
               phase_in == 0 ? 0.0 : 1.0 / value_of(RON_IN + phase_in - 1, (phase_in == 2 ? vinn : vinp) - vcm0, vd, supply),
               phase_fb == 2 ? outp : outn,
               phase_fb == 0 ? 0.0 : 1.0 / value_of(RON_FB + phase_fb - 1, x, vd, supply), charge / 2);
      step_leg(1, dt, x, vd, supply, phase_in == 2 ? vinp : vinn,
               phase_in == 0 ? 0.0 : 1.0 / value_of(RON_IN + 2 + phase_in - 1, (phase_in == 2 ? vinp : vinn) - vcm0, vd, supply),
               phase_fb == 2 ? outn : outp,
               phase_fb == 0 ? 0.0 : 1.0 / value_of(RON_FB + 2 + phase_fb - 1, x, vd, supply), -charge / 2);

      // OTA
      // The first stage sees J1 - J2 in both phases and CH2 turns its output over, so the loop
      // keeps its sign. In CH2's dead time the second stage holds. Its input error follows the
      // common mode and AVDD, and their rates of change through its capacitances.
      sign = (phase_ota == 1) ? 1.0 : (phase_ota == 2) ? -1.0 : 0.0;
      if (phase_ota != 0)
        u = sign * (v[0][1] - v[1][1] - value_of(OFFSET + phase_ota - 1, x, vd, supply)
                    - rate[phase_ota - 1] * slope - supply_rate[phase_ota - 1] * supply_slope);
      else u = 0.0;
      y_last = y;
      y += dt * wu * (u - y / a0);

      // LINE
      // Trapezoidal integral of y e^(-j omega t) over the window, on the model's own steps.
      a_from = (t > window_start) ? t : window_start;
      a_to = (t_next < window_stop) ? t_next : window_stop;
      if (a_to > a_from) begin
        line_cos += (a_to - a_from) * ((y_last + (y - y_last) * (a_from - t) / dt) * $cos(omega * a_from)
                                       + (y_last + (y - y_last) * (a_to - t) / dt) * $cos(omega * a_to)) / 2;
        line_sin -= (a_to - a_from) * ((y_last + (y - y_last) * (a_from - t) / dt) * $sin(omega * a_from)
                                       + (y_last + (y - y_last) * (a_to - t) / dt) * $sin(omega * a_to)) / 2;
      end
      t = t_next;
    end
    $display("line_real = %.15e", 2.0 * line_cos / (window_stop - window_start));
    $display("line_imag = %.15e", 2.0 * line_sin / (window_stop - window_start));
    vocm = value_of(VOCM, x, vd, supply);
    $fwrite(fd, "%.12e %.12e %.12e %.12e %.12e %.12e\n", t, vocm + y / 2, vocm - y / 2, vinp, vinn,
            (phase_in == 1) ? avdd : 0.0);
    $fclose(fd);
    $finish;
  end

endmodule
