// Line sequencer for the channel model, with the edges of the transistor benches.

`timescale 1ns / 1ps

module tulca_line (
  output logic rst,
  output logic sel,
  output logic vrd,
  output logic az,
  output logic clp,
  output logic rd,
  output logic col,
  output real  iphoto,
  output logic read         // one step high when the bus is sampled, 5 ns before COL falls
);

  // LINE TIMING
  // Edges fall at the middle of the benches' 2 ns clock edges. The first and second samples
  // take 2 us and 1.5 us, and the column read 100 ns.
  localparam real LINE = 6800.0;

  initial begin
    {rst, sel, az, clp, rd, col, read} = '0;
    vrd = 1'b1;
    iphoto = 0.0;
  end

  task automatic line(input real current);
    lit_line(current, 1011.0, 2011.0);
  endtask

  // Light from `on` to `off` ns after the line starts, which can span the resets and samples
  task automatic lit_line(input real current, input real on, input real off);
    fork
      begin #11 rst = 1; vrd = 0; #100 vrd = 1; #900 rst = 0; end
      begin #on iphoto = current; #(off - on) iphoto = 0.0; end
      begin #2011 sel = 1; az = 1; clp = 1; #2000 az = 0; #20 clp = 0; end
      begin #4051 rst = 1; vrd = 0; #100 vrd = 1; #900 rst = 0; end
      begin #5061 rd = 1; #1500 col = 1; #94 read = 1; #1 read = 0; #5 col = 0; #20 sel = 0; rd = 0; end
      #LINE;
    join
  endtask

endmodule
