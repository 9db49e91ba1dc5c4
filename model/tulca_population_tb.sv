// Wafer-test trim of a population of columns on the channel model, one search a column.

`timescale 1ns / 1ps

module tulca_population_tb;

  localparam real TARGET = 0.45;    // V, dark bus after the trim
  localparam real VREF = 1.5;       // V, the bank's reference in the clean-reference mode

  logic       rst, sel, vrd, az, clp, rd, col, read, outside;
  logic       clk, rst_n, start, above, done;
  logic [5:0] code;
  real        iphoto, pix, bus, shift, fpn_mv, sensitivity, sigma, dark_low, dark_high;
  int         out, columns, seed, draw;

  tulca_line timing (.rst, .sel, .vrd, .az, .clp, .rd, .col, .iphoto, .read);
  tulca_channel channel (.pd(1'b0), .rst, .sel, .vrd, .az, .clp, .rd, .col, .trim(code), .ibias(2.0e-6),
                         .iphoto, .source_shift(shift), .pix, .bus, .outside);
  tulca_trim_sar search (.clk, .rst_n, .start, .above, .code, .done);

  // TESTER
  // The comparison is taken at the read, against the target plus half a step (VREF/750).
  always @(posedge read) begin
    above = bus > TARGET + VREF / 750.0;
    #1 clk = 1;
    #100 clk = 0;
  end

  task automatic dark_line(output real level);
    fork
      timing.line(0.0);
      begin
        @(posedge read);
        level = bus;
        if (outside) $fatal(1, "tulca_population_tb: a dark line left the model's tables");
      end
    join
  endtask

  initial begin
    string path;
    real error;
    if (!$value$plusargs("tulca_out=%s", path)) $fatal(1, "tulca_population_tb: no +tulca_out");
    if (!$value$plusargs("fpn_mv=%f", fpn_mv)) $fatal(1, "tulca_population_tb: no +fpn_mv");
    if (!$value$plusargs("columns=%d", columns)) $fatal(1, "tulca_population_tb: no +columns");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "tulca_population_tb: no +seed");
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "tulca_population_tb: cannot write %s", path);
    {clk, start, above} = '0;
    rst_n = 1'b1;
    #5 rst_n = 1'b0;
    #5 rst_n = 1'b1;

    // SPREAD
    // The dark bus moves with the threshold shift of I through alpha. The shift's sigma is set
    // so that the bus spreads by the measured FPN.
    force code = 6'd32;
    shift = -0.01;
    dark_line(dark_low);
    shift = 0.01;
    dark_line(dark_high);
    release code;
    sensitivity = (dark_high - dark_low) / 0.02;
    if (sensitivity == 0.0) $fatal(1, "tulca_population_tb: the dark bus does not move with the shift");
    sigma = 1.0e-3 * fpn_mv / (sensitivity < 0.0 ? -sensitivity : sensitivity);
    $fwrite(out, "# bus per volt of shift %.5f, shift sigma %.4f mV\n", sensitivity, 1.0e3 * sigma);
    $fwrite(out, "column shift_mv code error_mv\n");

    // COLUMNS
    for (int column = 0; column < columns; column++) begin
      draw = $dist_normal(seed, 0, 1000000);
      shift = sigma * draw / 1.0e6;
      start = 1'b1;
      #10 clk = 1;
      #100 clk = 0;
      #10 start = 1'b0;
      repeat (6) timing.line(0.0);
      if (!done) $fatal(1, "tulca_population_tb: column %0d did not finish its search", column);
      dark_line(error);
      $fwrite(out, "%0d %.4f %0d %.4f\n", column, 1.0e3 * shift, code, 1.0e3 * (error - TARGET));
    end
    $fclose(out);
    $finish;
  end

endmodule
