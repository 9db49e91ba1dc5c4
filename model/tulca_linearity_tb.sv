// Transfer curve of the channel model at about 1 mV steps of pixel swing.

`timescale 1ns / 1ps

module tulca_linearity_tb;

  localparam real TOP = 0.6;        // V of swing at the last point

  logic rst, sel, vrd, az, clp, rd, col, read, outside;
  real  iphoto, pix, bus, signal, level, current_step;
  int   out, points;

  tulca_line timing (.rst, .sel, .vrd, .az, .clp, .rd, .col, .iphoto, .read);
  tulca_channel channel (.pd(1'b0), .rst, .sel, .vrd, .az, .clp, .rd, .col, .trim(6'd32), .ibias(2.0e-6),
                         .iphoto, .source_shift(0.0), .pix, .bus, .outside);

  // SAMPLES
  always @(negedge az) signal = pix;
  always @(posedge read) level = pix;

  initial begin
    string path;
    if (!$value$plusargs("tulca_out=%s", path)) $fatal(1, "tulca_linearity_tb: no +tulca_out");
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "tulca_linearity_tb: cannot write %s", path);

    // 1 mV on the node's capacitance at the start of its fall, over the 1 us integration
    #1;
    current_step = 1.0e-3 * channel.swing_charge[1] / channel.swing_volts[1] / 1.0e-6;
    points = $rtoi(TOP / 1.0e-3) + 1;

    $fwrite(out, "swing bus outside\n");
    for (int point = 0; point < points; point++) begin
      timing.line(point * current_step);
      $fwrite(out, "%.7f %.7f %0d\n", level - signal, bus, outside);
    end
    $fclose(out);
    $finish;
  end

endmodule
