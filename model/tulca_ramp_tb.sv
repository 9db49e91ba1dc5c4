// Ramp of photocurrents through the channel model, one line a point.

`timescale 1ns / 1ps

module tulca_ramp_tb;

  localparam int POINTS = 21;
  localparam real CURRENT_STEP = 5.0e-9;

  logic rst, sel, vrd, az, clp, rd, col, read;
  real  iphoto, pix, bus, signal, level;
  int   out;

  tulca_line timing (.rst, .sel, .vrd, .az, .clp, .rd, .col, .iphoto, .read);
  tulca_channel channel (.pd(1'b0), .rst, .sel, .vrd, .az, .clp, .rd, .col, .trim(6'd32), .iphoto,
                         .source_shift(0.0), .pix, .bus);

  // SAMPLES
  always @(negedge az) signal = pix;
  always @(posedge read) level = pix;

  initial begin
    string path;
    if (!$value$plusargs("tulca_ramp=%s", path)) $fatal(1, "tulca_ramp_tb: no +tulca_ramp");
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "tulca_ramp_tb: cannot write %s", path);
    $fwrite(out, "current swing bus\n");
    for (int point = 0; point < POINTS; point++) begin
      timing.line(point * CURRENT_STEP);
      $fwrite(out, "%.4e %.6f %.6f\n", point * CURRENT_STEP, level - signal, bus);
    end
    $fclose(out);
    $finish;
  end

endmodule
