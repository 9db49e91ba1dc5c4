// Lines of the channel model from a list, one line a row, for the model bench.

`timescale 1ns / 1ps

module tulca_lines_tb;

  logic       rst, sel, vrd, az, clp, rd, col, read, outside;
  logic [5:0] code;
  real        iphoto, ibias, pix, bus, signal, level;

  tulca_line timing (.rst, .sel, .vrd, .az, .clp, .rd, .col, .iphoto, .read);
  tulca_channel channel (.pd(1'b0), .rst, .sel, .vrd, .az, .clp, .rd, .col, .trim(code), .ibias, .iphoto,
                         .source_shift(0.0), .pix, .bus, .outside);

  // SAMPLES
  always @(negedge az) signal = pix;

  // Each row of the list holds the code, IBIAS in A, the photocurrent in A, and the times in ns
  // after the line starts at which the light goes on and off.
  initial begin
    string list_path, out_path, text;
    int list, out, found, number, row_code;
    real current, on, off;
    if (!$value$plusargs("tulca_lines=%s", list_path)) $fatal(1, "tulca_lines_tb: no +tulca_lines");
    if (!$value$plusargs("tulca_out=%s", out_path)) $fatal(1, "tulca_lines_tb: no +tulca_out");
    list = $fopen(list_path, "r");
    if (list == 0) $fatal(1, "tulca_lines_tb: cannot open %s", list_path);
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "tulca_lines_tb: cannot write %s", out_path);
    code = 6'd32;
    ibias = 2.0e-6;
    $fwrite(out, "line swing bus outside\n");
    number = 0;
    while ($fgets(text, list)) begin
      if (text.len() < 2 || text[0] == "#") continue;
      found = $sscanf(text, "%d %f %f %f %f", row_code, ibias, current, on, off);
      if (found != 5 || row_code < 0 || row_code > 63 || on < 0.0 || off < on || off > timing.LINE)
        $fatal(1, "tulca_lines_tb: %s has a row that does not parse: %s", list_path, text);
      code = row_code;
      fork
        timing.lit_line(current, on, off);
        begin
          @(posedge read) level = pix;
          $fwrite(out, "%0d %.6f %.6f %0d\n", number, level - signal, bus, outside);
        end
      join
      number++;
    end
    $fclose(list);
    $fclose(out);
    $finish;
  end

endmodule
