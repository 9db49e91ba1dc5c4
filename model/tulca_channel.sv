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
  input  real        iphoto,        // A, discharging PIX
  input  real        source_shift,  // V, threshold shift of source I in this column
  output real        pix,
  output real        bus
);

  localparam int POINTS = 256;
  localparam real STEP = 1.0e-9;    // s, one time step of the model

  // PARAMETERS
  // Every value comes from the file named by +tulca_parameters=FILE, which the model
  // bench writes from its block simulations at one corner.
  real reset_level;                 // PIX after the frame reset, SEL low
  real reset_level_selected;        // PIX after the pixel reset, SEL high
  real select_pix [0:1];            // PIX where the SEL kick was measured
  real select_kick [0:1];           // PIX step while SEL is high
  real swing_charge [0:POINTS-1];   // C taken from PIX since its reset
  real swing_volts [0:POINTS-1];    // V that PIX has fallen
  real front_pix [0:POINTS-1];      // pixel follower and buffer, PIX to VS
  real front_vs [0:POINTS-1];
  real clamp_az [0:63];             // COUT during auto-zero, DAC loaded by I
  real gate_az [0:63];              // G during auto-zero
  real tap [0:63];                  // VCLAMP with S2 open
  real alpha;                       // G shift per volt of threshold shift of I (at G, not at the bus)
  real hold_step;                   // G step as S1, then S2, open
  real division;                    // CH / (CH + the rest of the capacitance on G)
  real read_step;                   // G step as RD turns M into a follower
  real follow_gate [0:POINTS-1];    // follower M with its bus sink, G to BUS
  real follow_bus [0:POINTS-1];
  real bus_tau;                     // s, output resistance times bus capacitance
  int  swing_count, front_count, follow_count;

  // LINE STATE
  real charge;                      // C taken from PIX since its last reset
  real base;                        // PIX that the last reset left, SEL low
  real vs, g, gate_held, vs_held;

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
    low = 0;
    high = swing_count - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (q > swing_charge[middle]) low = middle;
      else high = middle;
    end
    return interpolate(q, swing_charge[low], swing_charge[high], swing_volts[low], swing_volts[high]);
  endfunction

  function automatic real front(input real level);
    int low, high, middle;
    if (level <= front_pix[0]) return front_vs[0];
    if (level >= front_pix[front_count-1]) return front_vs[front_count-1];
    low = 0;
    high = front_count - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (level > front_pix[middle]) low = middle;
      else high = middle;
    end
    return interpolate(level, front_pix[low], front_pix[high], front_vs[low], front_vs[high]);
  endfunction

  function automatic real follow(input real gate);
    int low, high, middle;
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

  // PARAMETER FILE
  // One value a line: name, index, value. Lines that start with # are comments. A line that
  // does not parse, an unknown name, or a table with a gap, a repeat or a length that does not
  // match its partner stops the simulation.
  localparam int NAMES = 18;

  function automatic int name_id(input string name);
    string names [NAMES] = '{"reset_level", "reset_level_selected", "select_pix", "select_kick",
                             "swing_charge", "swing_volts", "front_pix", "front_vs", "clamp_az",
                             "gate_az", "tap", "alpha", "hold_step", "division", "read_step",
                             "follow_gate", "follow_bus", "bus_tau"};
    for (int id = 0; id < NAMES; id++)
      if (names[id] == name) return id;
    return -1;
  endfunction

  function automatic int places(input int id);
    if (id >= 8 && id <= 10) return 64;
    if (id == 2 || id == 3) return 2;
    if ((id >= 4 && id <= 7) || id == 15 || id == 16) return POINTS;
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
        12: hold_step = value;
        13: division = value;
        14: read_step = value;
        15: follow_gate[index] = value;
        16: follow_bus[index] = value;
        17: bus_tau = value;
      endcase
    end
    $fclose(fd);
    for (id = 0; id < NAMES; id++)
      if (count[id] == 0 || count[id] != length[id])
        $fatal(1, "tulca_channel: %s holds %0d values of parameter %0d over %0d places", path, count[id], id,
               length[id]);
    if (length[4] != length[5] || length[6] != length[7] || length[15] != length[16])
      $fatal(1, "tulca_channel: a transfer curve has unequal columns");
    if (length[8] != 64 || length[9] != 64 || length[10] != 64 || length[2] != 2 || length[3] != 2)
      $fatal(1, "tulca_channel: a DAC table or the SEL kick is short");
    if (length[4] < 2 || length[6] < 2 || length[15] < 2)
      $fatal(1, "tulca_channel: a transfer curve has fewer than two points");
    for (id = 0; id < NAMES; id++)
      if (places(id) == 1 && length[id] != 1)
        $fatal(1, "tulca_channel: parameter %0d is a single value", id);
    if (bus_tau <= 0.0) $fatal(1, "tulca_channel: bus time constant %g", bus_tau);
    swing_count = length[4];
    front_count = length[6];
    follow_count = length[15];
  endtask

  initial begin
    string path;
    if (!$value$plusargs("tulca_parameters=%s", path)) $fatal(1, "tulca_channel: no +tulca_parameters");
    load(path);
    charge = 0.0;
    base = reset_level;
    bus = 0.0;
    gate_held = 0.0;
    vs_held = 0.0;
  end

  // TIME STEPS
  // The model steps every nanosecond while the pixel integrates or the bus settles, and
  // otherwise waits for the next clock or input change. Each step first integrates over the time
  // since the last one with the current and target that held then.
  initial begin
    real now, last, elapsed, current, target;
    #0;
    last = 0.0;
    current = 0.0;
    target = 0.0;
    forever begin
      now = $realtime;
      elapsed = (now - last) * 1.0e-9;
      last = now;

      // PIXEL
      // The node integrates the photocurrent on its own charge-to-voltage curve from the level
      // of its last reset, and carries the SEL kick while the row is selected.
      if (rst) begin
        charge = 0.0;
        base = sel ? reset_level_selected - kick(reset_level_selected) : reset_level;
      end else begin
        charge += current * elapsed;
      end
      current = iphoto;
      pix = base - swing(charge);
      if (sel) pix += kick(pix);

      // FOLLOWER AND BUFFER
      vs = front(pix);

      // AUTO-ZERO STAGE
      // During auto-zero G sits where M carries I's current with COUT at the loaded DAC tap, and
      // a threshold shift of I moves it by alpha. Once S1 and S2 open, CH divides the swing of VS
      // onto G, and G steps once more when RD turns M into a follower.
      if (pd) begin
        g = 0.0;
      end else if (az) begin
        g = gate_az[trim] + alpha * source_shift;
        gate_held = g + hold_step;
        vs_held = vs;
      end else begin
        g = gate_held + division * (vs - vs_held) + (rd ? read_step : 0.0);
      end

      // FOLLOWER M AND BUS
      if (target != 0.0) bus += (target - bus) * (1.0 - $exp(-elapsed / bus_tau));
      target = (col && rd && !pd) ? follow(g) : 0.0;

      if ((!rst && current != 0.0) || (target != 0.0 && (target - bus) ** 2 > 1e-14)) #1;
      else @(pd or rst or sel or az or clp or rd or col or trim or iphoto or source_shift);
    end
  end

endmodule
