// Timed real-number model of one TULCA channel, with its parameters read from block simulations.

`timescale 1ns / 1ps

module tulca_channel (
  input  logic       pd,
  input  logic       rst,
  input  logic       sel,
  input  logic       vrd,
  input  logic       az,
  input  logic       clp,
  input  logic       rd,
  input  logic       col,
  input  logic [5:0] trim,
  input  real        ibias,         // A, bias current into IBIAS
  input  real        iphoto,        // A, discharging PIX
  input  real        source_shift,  // V, threshold shift of source I in this column
  output real        pix,
  output real        bus,
  output logic       outside        // a level left the model's tables since the last frame reset
);

  // LEFT OUT
  // The anti-eclipse clamp is a delay and a second-order pull-up fitted to three steady lines, not
  // its amplifier and follower, so light that stops while it acts is not followed. The model has no power-down
  // behaviour other than a zero bus, no wake-up, no noise of any kind, and no droop of G while
  // the second sample is held. Light that changes during a reset is averaged over the reset
  // after its flush.

  localparam int POINTS = 256;
  localparam int ROWS = 16;
  localparam real STEP = 1.0e-9;    // s, one time step of the model
  // Drops of the soft reset are interpolated against ln(1 + I / RESET_KNEE). A subthreshold
  // reset that ends near 8 nA drops linearly with light below this current and logarithmically
  // above it, so the drop is close to straight between the simulated currents.
  localparam real RESET_KNEE = 8.0e-9;

  // PARAMETERS
  // Every value comes from the file named by +tulca_parameters=FILE, which the model
  // bench writes from its block simulations at one corner.
  real reset_level;                 // PIX after the frame reset, SEL low, dark
  real reset_level_selected;        // PIX after the pixel reset, SEL high, dark
  real reset_current [0:ROWS-1];    // photocurrent during a reset
  real frame_drop [0:ROWS-1];       // fall of the frame reset's level under that light
  real pixel_drop [0:ROWS-1];       // same for the pixel reset, SEL high
  real select_pix [0:1];            // PIX where the SEL kick was measured
  real select_kick [0:1];           // PIX step while SEL is high
  real swing_charge [0:POINTS-1];   // C taken from PIX since its reset
  real swing_volts [0:POINTS-1];    // V that PIX has fallen
  real front_pix [0:POINTS-1];      // pixel follower and buffer, PIX to VS
  real front_vs [0:POINTS-1];
  real read_pix [0:POINTS-1];       // same with RD high, where the anti-eclipse clamp holds the column
  real read_vs [0:POINTS-1];
  real front_tau;                   // s, VS behind PIX as a first-order lag during auto-zero
  real read_tau;                    // s, same once G floats
  real read_offset;                 // V, VS off its DC curve while RD is high
  real clamp_integral;              // V s, VS below the clamp level, summed until the clamp acts
  real clamp_width;                 // V, the most of that distance that counts, as the pair saturates
  real clamp_tau;                   // s, the clamp then pulls VS to its level, critically damped
  real clamp_az [0:63];             // COUT during auto-zero, DAC loaded by I
  real gate_az [0:63];              // G during auto-zero
  real tap [0:63];                  // VCLAMP with S2 open
  real alpha;                       // G shift per volt of threshold shift of I (at G, not at the bus)
  real loop_tau;                    // s, auto-zero loop as a first-order lag
  real loop_growth;                 // s/V^2, added to that lag per square of the fall of VS since AZ rose
  real clamp_offset;                // V, VS that the clamp holds in a line less read_vs[0]
  real step_code [0:ROWS-1];        // codes where the hold and read steps were measured
  real hold_step [0:ROWS-1];        // G step as S1, then S2, open
  real read_step [0:ROWS-1];        // G step as RD turns M into a follower
  real division;                    // CH / (CH + the rest of the capacitance on G)
  real follow_gate [0:POINTS-1];    // follower M with its bus sink, G to BUS
  real follow_bus [0:POINTS-1];
  real bus_tau;                     // s, output resistance times bus capacitance
  real bias_nominal;                // A, IBIAS of every table above
  real bias_span;                   // A, the bias runs lie this far either side
  real dark_bias [0:1];             // dark bus against IBIAS less nominal, first and second order
  real gain_bias [0:1];             // relative gain against IBIAS less nominal, same
  int  swing_count, front_count, read_count, follow_count, reset_count, step_count;

  // LINE STATE
  real charge;                      // C taken from PIX since its last reset
  real base;                        // PIX that the last reset left, SEL low
  real reset_charge, reset_time;    // light and time of this reset after its flush
  real clamp_sum;                   // VS below the clamp level, summed since RD rose
  real clamp_vs, clamp_speed;       // VS that the clamp holds once it acts, and its slope
  bit  clamping;
  real vs, vs_last, vs_target, g, lag, gate_held, vs_held, dark_gate, vs_start, clamp_level;

  // RANGE FLAG
  // Set when a table is read beyond its last point, and cleared as the frame reset starts.
  // The curve's end value or its last piece is still used, so the line goes on.
  function automatic void leave(input string table_name, input real value);
    if (!outside) $display("tulca_channel: %0t ns, %s leaves its table at %g", $realtime, table_name, value);
    outside = 1'b1;
  endfunction

  // TRANSFER CURVES
  // Piecewise linear between the simulated points, found by bisection. The input and output
  // curves are held flat outside their points, and the pixel's fall is extended along its last piece.
  function automatic real interpolate(input real x, input real x0, input real x1,
                                      input real y0, input real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  function automatic real swing(input real q);
    int low, high, middle;
    if (q <= swing_charge[0]) return swing_volts[0];
    if (q > swing_charge[swing_count-1]) leave("pixel charge", q);
    low = 0;
    high = swing_count - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (q > swing_charge[middle]) low = middle;
      else high = middle;
    end
    return interpolate(q, swing_charge[low], swing_charge[high], swing_volts[low], swing_volts[high]);
  endfunction

  function automatic real front_x(input int index, input bit reading);
    return reading ? read_pix[index] : front_pix[index];
  endfunction

  function automatic real front_y(input int index, input bit reading);
    return reading ? read_vs[index] : front_vs[index];
  endfunction

  function automatic real front(input real level, input bit reading);
    int low, high, middle, count;
    count = reading ? read_count : front_count;
    if (level < front_x(0, reading) || level > front_x(count - 1, reading)) leave("pixel level", level);
    if (level <= front_x(0, reading)) return front_y(0, reading);
    if (level >= front_x(count - 1, reading)) return front_y(count - 1, reading);
    low = 0;
    high = count - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (level > front_x(middle, reading)) low = middle;
      else high = middle;
    end
    return interpolate(level, front_x(low, reading), front_x(high, reading), front_y(low, reading),
                       front_y(high, reading));
  endfunction

  function automatic real follow(input real gate);
    int low, high, middle;
    if (gate < follow_gate[0] || gate > follow_gate[follow_count-1]) leave("gate", gate);
    if (gate <= follow_gate[0]) return follow_bus[0];
    if (gate >= follow_gate[follow_count-1]) return follow_bus[follow_count-1];
    low = 0;
    high = follow_count - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (gate > follow_gate[middle]) low = middle;
      else high = middle;
    end
    return interpolate(gate, follow_gate[low], follow_gate[high], follow_bus[low], follow_bus[high]);
  endfunction

  function automatic real kick(input real level);
    return interpolate(level, select_pix[0], select_pix[1], select_kick[0], select_kick[1]);
  endfunction

  function automatic real reset_drop(input bit selected, input real current);
    real x, x0, x1;
    int row;
    if (current < 0.0 || current > reset_current[reset_count-1]) leave("reset light", current);
    if (current <= 0.0) return selected ? pixel_drop[0] : frame_drop[0];
    for (row = 1; row < reset_count - 1 && current > reset_current[row]; row++);
    x = $ln(1.0 + current / RESET_KNEE);
    x0 = $ln(1.0 + reset_current[row-1] / RESET_KNEE);
    x1 = $ln(1.0 + reset_current[row] / RESET_KNEE);
    return selected ? interpolate(x, x0, x1, pixel_drop[row-1], pixel_drop[row])
                    : interpolate(x, x0, x1, frame_drop[row-1], frame_drop[row]);
  endfunction

  // Hold and read steps at a code, linear between the codes that were simulated
  function automatic real held_step(input int code);
    int row;
    for (row = 1; row < step_count - 1 && code > step_code[row]; row++);
    return interpolate(code, step_code[row-1], step_code[row], hold_step[row-1], hold_step[row]);
  endfunction

  function automatic real read_step_at(input int code);
    int row;
    for (row = 1; row < step_count - 1 && code > step_code[row]; row++);
    return interpolate(code, step_code[row-1], step_code[row], read_step[row-1], read_step[row]);
  endfunction

  function automatic real code_steps(input int code);
    return held_step(code) + read_step_at(code);
  endfunction

  // The bias runs give the dark bus and the gain at the nominal IBIAS and a span either side.
  // Other bias currents move the output about the dark bus by those two quadratics.
  function automatic real biased(input real level);
    real offset;
    offset = ibias - bias_nominal;
    if (offset < -bias_span * 1.000001 || offset > bias_span * 1.000001) leave("IBIAS", ibias);
    return follow(dark_gate)
           + (level - follow(dark_gate)) * (1.0 + gain_bias[0] * offset + gain_bias[1] * offset * offset)
           + dark_bias[0] * offset + dark_bias[1] * offset * offset;
  endfunction

  // PARAMETER FILE
  // One value a line: name, index, value. Lines that start with # are comments. A line that
  // does not parse, an unknown name, or a table with a gap, a repeat or a length that does not
  // match its partner stops the simulation.
  localparam int NAMES = 37;

  function automatic int name_id(input string name);
    string names [NAMES] = '{"reset_level", "reset_level_selected", "select_pix", "select_kick",
                             "swing_charge", "swing_volts", "front_pix", "front_vs", "clamp_az",
                             "gate_az", "tap", "alpha", "hold_step", "division", "read_step",
                             "follow_gate", "follow_bus", "bus_tau", "reset_current", "frame_drop",
                             "pixel_drop", "loop_tau", "step_code", "bias_nominal", "bias_span",
                             "dark_bias", "gain_bias", "read_pix", "read_vs", "front_tau", "clamp_integral",
                             "clamp_width", "clamp_tau", "read_tau", "read_offset", "loop_growth",
                             "clamp_offset"};
    for (int id = 0; id < NAMES; id++)
      if (names[id] == name) return id;
    return -1;
  endfunction

  function automatic int places(input int id);
    if (id >= 8 && id <= 10) return 64;
    if (id == 2 || id == 3 || id == 25 || id == 26) return 2;
    if ((id >= 4 && id <= 7) || id == 15 || id == 16 || id == 27 || id == 28) return POINTS;
    if (id == 12 || id == 14 || (id >= 18 && id <= 20) || id == 22) return ROWS;
    return 1;
  endfunction

  task automatic load(input string path);
    int fd, index, found, id;
    int count [NAMES];
    int length [NAMES];
    real value;
    string name, text;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tulca_channel: cannot open %s", path);
    for (id = 0; id < NAMES; id++) begin
      count[id] = 0;
      length[id] = 0;
    end
    while ($fgets(text, fd)) begin
      if (text.len() < 2 || text[0] == "#") continue;
      found = $sscanf(text, "%s %d %f", name, index, value);
      if (found != 3) $fatal(1, "tulca_channel: %s has a line that does not parse: %s", path, text);
      id = name_id(name);
      if (id < 0) $fatal(1, "tulca_channel: unknown parameter %s", name);
      if (index < 0 || index >= places(id))
        $fatal(1, "tulca_channel: %s has index %0d", name, index);
      count[id]++;
      if (index + 1 > length[id]) length[id] = index + 1;
      case (id)
        0: reset_level = value;
        1: reset_level_selected = value;
        2: select_pix[index] = value;
        3: select_kick[index] = value;
        4: swing_charge[index] = value;
        5: swing_volts[index] = value;
        6: front_pix[index] = value;
        7: front_vs[index] = value;
        8: clamp_az[index] = value;
        9: gate_az[index] = value;
        10: tap[index] = value;
        11: alpha = value;
        12: hold_step[index] = value;
        13: division = value;
        14: read_step[index] = value;
        15: follow_gate[index] = value;
        16: follow_bus[index] = value;
        17: bus_tau = value;
        18: reset_current[index] = value;
        19: frame_drop[index] = value;
        20: pixel_drop[index] = value;
        21: loop_tau = value;
        22: step_code[index] = value;
        23: bias_nominal = value;
        24: bias_span = value;
        25: dark_bias[index] = value;
        26: gain_bias[index] = value;
        27: read_pix[index] = value;
        28: read_vs[index] = value;
        29: front_tau = value;
        30: clamp_integral = value;
        31: clamp_width = value;
        32: clamp_tau = value;
        33: read_tau = value;
        34: read_offset = value;
        35: loop_growth = value;
        36: clamp_offset = value;
      endcase
    end
    $fclose(fd);
    for (id = 0; id < NAMES; id++)
      if (count[id] == 0 || count[id] != length[id])
        $fatal(1, "tulca_channel: %s holds %0d values of parameter %0d over %0d places", path, count[id], id,
               length[id]);
    if (length[4] != length[5] || length[6] != length[7] || length[15] != length[16] || length[27] != length[28])
      $fatal(1, "tulca_channel: a transfer curve has unequal columns");
    if (length[18] != length[19] || length[18] != length[20])
      $fatal(1, "tulca_channel: the reset tables have unequal columns");
    if (length[22] != length[12] || length[22] != length[14])
      $fatal(1, "tulca_channel: the step tables have unequal columns");
    if (length[8] != 64 || length[9] != 64 || length[10] != 64 || length[2] != 2 || length[3] != 2
        || length[25] != 2 || length[26] != 2)
      $fatal(1, "tulca_channel: a DAC table, the SEL kick or a bias coefficient is short");
    if (length[4] < 2 || length[6] < 2 || length[15] < 2 || length[27] < 2 || length[18] < 2 || length[22] < 2)
      $fatal(1, "tulca_channel: a table has fewer than two points");
    for (id = 0; id < NAMES; id++)
      if (places(id) == 1 && length[id] != 1)
        $fatal(1, "tulca_channel: parameter %0d is a single value", id);
    if (reset_current[0] != 0.0) $fatal(1, "tulca_channel: the reset table does not start dark");
    for (int row = 1; row < length[18]; row++)
      if (reset_current[row] <= reset_current[row-1]) $fatal(1, "tulca_channel: reset currents do not rise");
    if (step_code[0] != 0.0 || step_code[length[22]-1] != 63.0)
      $fatal(1, "tulca_channel: the step codes do not span 0 to 63");
    for (int row = 1; row < length[22]; row++)
      if (step_code[row] <= step_code[row-1]) $fatal(1, "tulca_channel: step codes do not rise");
    if (bus_tau <= 0.0) $fatal(1, "tulca_channel: bus time constant %g", bus_tau);
    if (clamp_integral <= 0.0 || clamp_width <= 0.0 || clamp_tau <= 0.0)
      $fatal(1, "tulca_channel: clamp integral %g, width %g and time constant %g", clamp_integral, clamp_width,
             clamp_tau);
    if (front_tau <= 0.0 || read_tau <= 0.0)
      $fatal(1, "tulca_channel: front time constants %g and %g", front_tau, read_tau);
    if (loop_tau <= 0.0 || loop_growth < 0.0)
      $fatal(1, "tulca_channel: loop time constant %g growing by %g", loop_tau, loop_growth);
    if (bias_span <= 0.0) $fatal(1, "tulca_channel: bias span %g", bias_span);
    swing_count = length[4];
    front_count = length[6];
    read_count = length[27];
    follow_count = length[15];
    reset_count = length[18];
    step_count = length[22];
  endtask

  initial begin
    string path;
    outside = 1'b0;
    if (!$value$plusargs("tulca_parameters=%s", path)) $fatal(1, "tulca_channel: no +tulca_parameters");
    load(path);
    charge = 0.0;
    base = reset_level;
    reset_charge = 0.0;
    reset_time = 0.0;
    bus = 0.0;
    lag = 0.0;
    gate_held = 0.0;
    vs_held = 0.0;
    dark_gate = gate_az[32] + code_steps(32);
    vs_start = 0.0;
    clamp_level = read_vs[0] + clamp_offset;
  end

  // TIME STEPS
  // The model steps every nanosecond while the pixel integrates or a lag or the bus settles,
  // and otherwise waits for the next clock or input change. Each step first carries the states
  // over the time since the last one, with the inputs that held then, and then takes the changes
  // of this instant as steps.
  function automatic real pixel_level(input bit selected);
    real level;
    level = base - swing(charge);
    return selected ? level + kick(level) : level;
  endfunction

  initial begin
    real now, last, elapsed, current, mean, level, target, settled, delay, decay, share, distance, span;
    bit  was_reset, was_flushed, was_selected, was_reading, was_az;
    #0;
    last = 0.0;
    current = 0.0;
    target = 0.0;
    {was_reset, was_flushed, was_selected, was_reading, was_az} = '0;
    vs = front(base, 1'b0);
    vs_target = vs;
    clamp_sum = 0.0;
    clamping = 1'b0;
    forever begin
      now = $realtime;
      elapsed = (now - last) * 1.0e-9;
      last = now;

      // PIXEL OVER THE INTERVAL
      // The node integrates only while RST is low, on its own charge-to-voltage curve from the
      // level that its last reset left. The light during a reset is summed after its flush.
      if (was_reset) begin
        if (was_flushed) begin
          reset_charge += current * elapsed;
          reset_time += elapsed;
        end
      end else begin
        charge += current * elapsed;
      end

      // FOLLOWER AND BUFFER OVER THE INTERVAL
      // VS follows the DC curve of its state one time constant behind, with the curve's input
      // taken as a straight ramp across the interval. The lag is shorter once AZ falls, because
      // CH then no longer loads VS. With RD high the anti-eclipse clamp holds the column, and
      // with it VS, at its level.
      vs_last = vs;
      level = pixel_level(was_selected);
      settled = front(level, 1'b0) + (was_reading ? read_offset : 0.0);
      delay = was_az ? front_tau : read_tau;
      decay = $exp(-elapsed / delay);
      share = elapsed > 0.0 ? delay * (1.0 - decay) / elapsed : 1.0;
      vs = settled - (settled - vs_target) * share + (vs - vs_target) * decay;

      // ANTI-ECLIPSE CLAMP OVER THE INTERVAL
      // With RD high the clamp's amplifier sums how far VS is below the clamp level,
      // at most clamp_width, and takes the column once the sum reaches clamp_integral. From the
      // VS of that moment it pulls VS to its level as a critically damped pair of poles, in
      // steps of at most a nanosecond. The column follows the higher of the pixel and the clamp.
      if (was_reading && !clamping) begin
        distance = clamp_level - vs;
        clamp_sum += (distance < 0.0 ? 0.0 : distance > clamp_width ? clamp_width : distance) * elapsed;
        if (clamp_sum >= clamp_integral) begin
          clamping = 1'b1;
          clamp_vs = vs;
          clamp_speed = 0.0;
        end
      end else if (was_reading) begin
        for (real left = elapsed; left > 0.0; left -= STEP) begin
          span = left < STEP ? left : STEP;
          clamp_speed += ((clamp_level - clamp_vs) / clamp_tau ** 2 - 2.0 * clamp_speed / clamp_tau) * span;
          clamp_vs += clamp_speed * span;
        end
      end
      if (was_reading && clamping && clamp_vs > vs) vs = clamp_vs;

      // AUTO-ZERO LOOP OVER THE INTERVAL
      // The loop lags a moving VS: G leaves its level by the share of VS that CH passes, and
      // returns with one time constant. The loop slows as VS falls further from where AZ rose.
      if (was_az) begin
        delay = loop_tau + loop_growth * (vs_start - vs) ** 2;
        decay = $exp(-elapsed / delay);
        share = elapsed > 0.0 ? delay * (1.0 - decay) / elapsed : 1.0;
        lag = lag * decay + division * (vs - vs_last) * share;
      end

      // PIXEL NOW
      // A reset leaves a level that falls with the light during it. The node carries the SEL
      // kick while the row is selected.
      if (rst && !was_reset) begin
        reset_charge = 0.0;
        reset_time = 0.0;
        if (!sel) outside = 1'b0;
      end
      if (rst || was_reset) begin
        charge = 0.0;
        mean = reset_time > 0.0 ? reset_charge / reset_time : 0.0;
        base = sel ? reset_level_selected - reset_drop(1'b1, mean) - kick(reset_level_selected - reset_drop(1'b1, mean))
                   : reset_level - reset_drop(1'b0, mean);
      end
      current = iphoto;
      pix = pixel_level(sel);
      if (!rd) begin
        clamp_sum = 0.0;
        clamping = 1'b0;
      end
      vs_target = front(pix, 1'b0) + (rd ? read_offset : 0.0);

      // AUTO-ZERO STAGE NOW
      // During auto-zero G sits where M carries I's current with COUT at the loaded DAC tap, and
      // a threshold shift of I moves it by alpha. Once S1 and S2 open, CH divides the swing of VS
      // onto G, and G steps once more when RD turns M into a follower.
      if (az && !was_az) begin
        lag = 0.0;
        vs_start = vs;
      end
      if (pd) begin
        g = 0.0;
      end else if (az) begin
        g = gate_az[trim] + alpha * source_shift + lag;
      end else begin
        if (was_az) begin
          gate_held = gate_az[trim] + alpha * source_shift + lag + held_step(trim);
          vs_held = vs;
          dark_gate = gate_az[trim] + alpha * source_shift + code_steps(trim);
        end
        g = gate_held + division * (vs - vs_held) + (rd ? read_step_at(trim) : 0.0);
      end

      // FOLLOWER M AND BUS
      if (target != 0.0) bus += (target - bus) * (1.0 - $exp(-elapsed / bus_tau));
      target = (col && rd && !pd) ? biased(follow(g)) : 0.0;

      was_reset = rst;
      was_flushed = rst && vrd;
      was_selected = sel;
      was_reading = rd;
      was_az = az && !pd;
      if ((!rst && current != 0.0) || (vs - vs_target) ** 2 > 1e-14 || (rd && clamping)
          || (target != 0.0 && (target - bus) ** 2 > 1e-14)) #1;
      else @(pd or rst or sel or vrd or az or clp or rd or col or trim or ibias or iphoto or source_shift);
    end
  end

endmodule
