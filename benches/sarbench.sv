// Self-checking testbench of the trim search, played as the wafer tester around the channel model.

`timescale 1ns / 1ps

module tulca_sarbench;

  localparam real VREF = 1.5;                   // V, the bank's reference in the clean-reference mode
  localparam real TARGET = 0.45;                // V, dark bus that the trim aims for
  localparam real THRESHOLD = TARGET + VREF / 750.0;
  localparam real TIE = 0.1e-3;                 // V, readings this close to THRESHOLD go either way
  localparam real MARGIN = 0.3e-3;              // V, on top of half a step for the held bus
  localparam real WIDE_STEP = 4.35e-3;          // V, bus step of the widest DAC
  localparam real CLOCK_HIGH = 20.0;            // ns
  localparam real WATCHDOG = 30.0e6;            // ns, far beyond the longest part

  // SEARCH MODES
  localparam int PLAIN = 0;
  localparam int START_DURING = 1;
  localparam int RESET_DURING = 2;
  localparam int DONE_HOLDS = 3;

  logic       clk, rst_n, start, above;
  logic [5:0] code;
  logic       done;
  logic       rst, sel, vrd, az, clp, rd, col, read, outside;
  real        iphoto, pix, bus, shift;
  logic       sweeping;
  logic [5:0] sweep_code;
  wire  [5:0] trim = sweeping ? sweep_code : code;

  tulca_trim_sar search (.clk, .rst_n, .start, .above, .code, .done);
  tulca_line timing (.rst, .sel, .vrd, .az, .clp, .rd, .col, .iphoto, .read);
  tulca_channel channel (.pd(1'b0), .rst, .sel, .vrd, .az, .clp, .rd, .col, .trim, .ibias(2.0e-6), .iphoto,
                         .source_shift(shift), .pix, .bus, .outside);

  real   nominal_gate [0:63];  // gate_az as loaded
  real   dark_gate;            // read gate less gate_az and the code's steps, dark, no shift
  real   sweep [0:63];         // bus of each code in this case
  int    part, parts, case_number, cases_run, failures;
  string case_name;
  int    case_faults;

  // FAULT REPORT
  task automatic check(input bit good, input string what);
    if (!good) begin
      case_faults++;
      $display("sarbench: %2d %s fails: %s", case_number, case_name, what);
    end
  endtask

  // FOLLOWER CURVE
  // The same piecewise-linear curve as the model, and its inverse. Both read the model's table.
  function automatic real bus_of(input real gate);
    int i;
    if (gate <= channel.follow_gate[0]) return channel.follow_bus[0];
    if (gate >= channel.follow_gate[channel.follow_count-1]) return channel.follow_bus[channel.follow_count-1];
    for (i = 1; i < channel.follow_count - 1 && gate > channel.follow_gate[i]; i++);
    return channel.follow_bus[i-1] + (channel.follow_bus[i] - channel.follow_bus[i-1])
           * (gate - channel.follow_gate[i-1]) / (channel.follow_gate[i] - channel.follow_gate[i-1]);
  endfunction

  function automatic real gate_of(input real level);
    int i;
    if (level <= channel.follow_bus[0] || level >= channel.follow_bus[channel.follow_count-1])
      $fatal(1, "sarbench: bus %.4f V is outside the follower table", level);
    for (i = 1; i < channel.follow_count - 1 && level > channel.follow_bus[i]; i++);
    return channel.follow_gate[i-1] + (channel.follow_gate[i] - channel.follow_gate[i-1])
           * (level - channel.follow_bus[i-1]) / (channel.follow_bus[i] - channel.follow_bus[i-1]);
  endfunction

  // PLACING THE DARK LEVEL
  // The dark read gate is gate_az[trim] + alpha * source_shift plus the code's hold and read
  // steps and a term that no code changes, taken from one line at the start. The shift returned puts the bus at code `at` a fraction of
  // that code's step below THRESHOLD (above it for a negative fraction). Shifts reach 0.8 V, far
  // beyond any mismatch of source I, because they stand for the whole spread of dark levels that
  // the trim has to cover.
  function automatic real predicted(input int at, input real shift_value);
    return bus_of(channel.gate_az[at] + channel.code_steps(at) + dark_gate + channel.alpha * shift_value);
  endfunction

  function automatic real place(input int at, input real fraction);
    real shift_value, step;
    int upper, lower;
    upper = at < 63 ? at + 1 : 63;
    lower = at < 63 ? at : 62;
    shift_value = 0.0;
    repeat (4) begin
      step = predicted(upper, shift_value) - predicted(lower, shift_value);
      shift_value = (gate_of(THRESHOLD - fraction * step) - channel.gate_az[at] - channel.code_steps(at) - dark_gate)
                    / channel.alpha;
    end
    return shift_value;
  endfunction

  // TABLE SETUP
  task automatic nominal_tables;
    for (int at = 0; at < 64; at++) channel.gate_az[at] = nominal_gate[at];
  endtask

  // Every entry of gate_az is rewritten so that the bus steps by exactly WIDE_STEP from code to
  // code, with the bus at `at` a fraction of a step below THRESHOLD and no source shift. This
  // stands for the widest DAC of the design review (4.33 mV at ff and 1.9 V).
  task automatic wide_tables(input int at, input real fraction);
    for (int other = 0; other < 64; other++)
      channel.gate_az[other] = gate_of(THRESHOLD - fraction * WIDE_STEP + (other - at) * WIDE_STEP) - dark_gate
                               - channel.code_steps(other);
  endtask

  // TESTER
  task automatic dark_line;
    timing.line(0.0);
  endtask

  task automatic sweep_codes;
    sweeping = 1'b1;
    for (int at = 0; at < 64; at++) begin
      sweep_code = at;
      fork
        dark_line();
        @(posedge read) sweep[at] = bus;
      join
    end
    sweeping = 1'b0;
  endtask

  // One clock at the bus read, with the comparison taken at the read.
  task automatic clock_at_read;
    @(posedge read);
    above = bus > THRESHOLD;
    #0.5 clk = 1'b1;
  endtask

  task automatic start_pulse;
    start = 1'b1;
    #10 clk = 1'b1;
    #10 start = 1'b0;
    #(CLOCK_HIGH - 10) clk = 1'b0;
    #1;
    check(code === 6'd32 && done === 1'b0,
          $sformatf("after the start clock code %0d done %b, not 32 and 0", code, done));
  endtask

  // Six clocked lines from a start pulse, then one line with the held code. START_DURING holds
  // start high over the clocks of the second and third steps. RESET_DURING pulls rst_n low in
  // the middle of the third line and returns with interrupted set.
  task automatic search_lines(input int mode, output int held, output real held_bus, output bit interrupted);
    interrupted = 1'b0;
    start_pulse();
    for (int step = 0; step < 6; step++) begin
      fork
        dark_line();
        begin
          if (mode == START_DURING && (step == 1 || step == 2)) start = 1'b1;
          if (mode == RESET_DURING && step == 2) begin
            #3000 rst_n = 1'b0;
            #1 check(code === 6'd32 && done === 1'b0,
                     $sformatf("in reset code %0d done %b, not 32 and 0", code, done));
            #99 rst_n = 1'b1;
            #1 check(code === 6'd32 && done === 1'b0,
                     $sformatf("after reset code %0d done %b, not 32 and 0", code, done));
          end
          clock_at_read();
          #1 if (mode == RESET_DURING && step == 2)
            check(code === 6'd32 && done === 1'b0,
                  $sformatf("at the first clock after reset code %0d done %b, not 32 and 0", code, done));
          else
            check(done === (step == 5),
                  $sformatf("done %b after step %0d of 6", done, step + 1));
          #(CLOCK_HIGH - 1) clk = 1'b0;
          start = 1'b0;
        end
      join
      if (mode == RESET_DURING && step == 2) begin
        interrupted = 1'b1;
        held = -1;
        held_bus = 0.0;
        return;
      end
    end

    held = code;
    fork
      dark_line();
      @(posedge read) held_bus = bus;
    join
    check(code === held && done === 1'b1,
          $sformatf("code %0d done %b after the held line, not %0d and 1", code, done, held));
  endtask

  // Lines clocked with no start, once a search has finished.
  task automatic idle_lines(input int count, input int held);
    repeat (count) begin
      fork
        dark_line();
        begin
          clock_at_read();
          #1 check(code === held && done === 1'b1,
                   $sformatf("idle clock gives code %0d done %b, not %0d and 1", code, done, held));
          #(CLOCK_HIGH - 1) clk = 1'b0;
        end
      join
    end
  endtask

  // ONE CASE
  // The expected code is the highest whose bus is at or below THRESHOLD, from a sweep of all
  // 64 codes in this case's setup. A code whose bus lies within TIE of THRESHOLD may go either
  // way, so the held code may lie between `lowest` and `highest`.
  task automatic run_case(input int mode);
    int lowest, highest, held, repeat_held;
    real held_bus, step, limit;
    bit interrupted, judged;
    string expected, bound, outcome;

    case_faults = 0;
    sweep_codes();
    lowest = 0;
    highest = 0;
    for (int at = 0; at < 64; at++) begin
      if (sweep[at] <= THRESHOLD - TIE) lowest = at;
      if (sweep[at] <= THRESHOLD + TIE) highest = at;
      if (at > 0 && sweep[at] <= sweep[at-1])
        check(1'b0, $sformatf("bus falls from code %0d to %0d (%.3f to %.3f mV)",
                              at - 1, at, 1e3 * sweep[at-1], 1e3 * sweep[at]));
    end

    search_lines(mode, held, held_bus, interrupted);
    if (interrupted) search_lines(PLAIN, held, held_bus, interrupted);

    if (mode == DONE_HOLDS) begin
      idle_lines(2, held);
      repeat_held = held;
      search_lines(PLAIN, held, held_bus, interrupted);
      check(held == repeat_held,
            $sformatf("second search holds code %0d, first %0d", held, repeat_held));
    end

    expected = $sformatf("%0d", highest);
    if (lowest != highest) expected = $sformatf("%0d/%0d", highest, lowest);
    check(held >= lowest && held <= highest, $sformatf("held code %0d, expected %s", held, expected));
    check((held_bus - sweep[held]) ** 2 < TIE ** 2,
          $sformatf("held line reads %.3f mV, the sweep %.3f mV at code %0d",
                    1e3 * held_bus, 1e3 * sweep[held], held));

    // The held bus is judged only where the threshold falls inside the DAC's range.
    step = held < 63 ? sweep[held+1] - sweep[held] : sweep[63] - sweep[62];
    limit = step / 2.0 + MARGIN;
    judged = sweep[0] <= THRESHOLD && sweep[63] + (sweep[63] - sweep[62]) > THRESHOLD;
    if (judged)
      check((held_bus - TARGET) ** 2 <= limit ** 2,
            $sformatf("held bus %.3f mV lies %.3f mV from %.0f mV, limit %.3f mV",
                      1e3 * held_bus, 1e3 * (held_bus - TARGET), 1e3 * TARGET, 1e3 * limit));

    bound = "none";
    if (judged) bound = $sformatf("%.3f mV", 1e3 * limit);
    outcome = "ok";
    if (case_faults) outcome = "MISS";
    $display("sarbench: %2d %-16s shift %8.4f V  expected %-5s  held %2d  bus %7.3f mV  off %7.3f mV  step %.3f mV  limit %-8s  %s",
             case_number, case_name, shift, expected, held, 1e3 * held_bus, 1e3 * (held_bus - TARGET), 1e3 * step, bound, outcome);
    if (case_faults) failures++;
    cases_run++;
  endtask

  // Cases are dealt out to parts in turn, so that parallel runs share the work.
  function automatic bit take(input string name);
    case_number++;
    if ((case_number - 1) % parts != part) return 1'b0;
    case_name = name;
    return 1'b1;
  endfunction

  // CASES
  initial begin
    {clk, start, above, sweeping} = '0;
    sweep_code = 6'd0;
    shift = 0.0;
    rst_n = 1'b1;
    case_number = 0;
    cases_run = 0;
    failures = 0;
    if (!$value$plusargs("part=%d", part)) part = 0;
    if (!$value$plusargs("parts=%d", parts)) parts = 1;
    if (parts < 1 || part < 0 || part >= parts) $fatal(1, "sarbench: part %0d of %0d", part, parts);

    // Power-on reset, once the model has read its parameters at time 0.
    #20 rst_n = 1'b0;
    #80 rst_n = 1'b1;
    for (int at = 0; at < 64; at++) nominal_gate[at] = channel.gate_az[at];
    for (int i = 1; i < channel.follow_count; i++)
      if (channel.follow_bus[i] <= channel.follow_bus[i-1])
        $fatal(1, "sarbench: the follower table falls at point %0d", i);

    // Calibration line at code 32 with no shift.
    sweeping = 1'b1;
    sweep_code = 6'd32;
    fork
      dark_line();
      @(posedge read) dark_gate = gate_of(bus) - channel.gate_az[32] - channel.code_steps(32);
    join
    sweeping = 1'b0;

    // Dark levels over the whole range, each half a step below its code's boundary, then one
    // three steps beyond each end.
    for (int at = 0; at < 64; at += 7) begin
      if (take($sformatf("range_%0d", at))) begin
        nominal_tables();
        shift = place(at, 0.5);
        run_case(PLAIN);
      end
    end
    if (take("beyond_bottom")) begin
      nominal_tables();
      shift = place(0, -3.0);
      run_case(PLAIN);
    end
    if (take("beyond_top")) begin
      nominal_tables();
      shift = place(63, 3.0);
      run_case(PLAIN);
    end

    // Dark levels just under a boundary and just over the next.
    for (int i = 0; i < 3; i++) begin
      int at;
      at = i == 0 ? 21 : i == 1 ? 31 : 32;
      if (take($sformatf("boundary_%0d_0.05", at))) begin
        nominal_tables();
        shift = place(at, 0.05);
        run_case(PLAIN);
      end
      if (take($sformatf("boundary_%0d_0.95", at))) begin
        nominal_tables();
        shift = place(at, 0.95);
        run_case(PLAIN);
      end
    end

    // Widest DAC step.
    if (take("wide_step_0.05")) begin
      shift = 0.0;
      wide_tables(29, 0.05);
      run_case(PLAIN);
    end
    if (take("wide_step_0.95")) begin
      shift = 0.0;
      wide_tables(29, 0.95);
      run_case(PLAIN);
    end

    // Sequences of the tester.
    if (take("start_during")) begin
      nominal_tables();
      shift = place(45, 0.5);
      run_case(START_DURING);
    end
    if (take("reset_during")) begin
      nominal_tables();
      shift = place(18, 0.5);
      run_case(RESET_DURING);
    end
    if (take("done_holds")) begin
      nominal_tables();
      shift = place(10, 0.5);
      run_case(DONE_HOLDS);
    end

    $display("sarbench: part %0d of %0d ran %0d of %0d cases", part, parts, cases_run, case_number);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #WATCHDOG;
    $fatal(1, "sarbench: no end after %.0f us", WATCHDOG / 1e3);
  end

endmodule
