// Reset test of the trim search, counting output bits left at X or Z.

`timescale 1ns / 1ps

module sarreset;

  // INPUT LEVELS
  // One search for each level of the inputs, all on the same reset.
  localparam int LEVELS = 3;

  logic              rst_n;
  logic [LEVELS-1:0] clk, start, above;
  logic [5:0]        code [LEVELS];
  logic [LEVELS-1:0] done;
  int                unknown_outputs = 0;

  for (genvar level = 0; level < LEVELS; level++) begin : search
    tulca_trim_sar sar (
      .clk   (clk[level]),
      .rst_n (rst_n),
      .start (start[level]),
      .above (above[level]),
      .code  (code[level]),
      .done  (done[level])
    );
  end

  // COUNTING
  function automatic int unknown_bits(logic [6:0] outputs);
    int count = 0;
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) count++;
    return count;
  endfunction

  task automatic check(string phase);
    for (int level = 0; level < LEVELS; level++) begin
      int found = unknown_bits({done[level], code[level]});
      if (found > 0)
        $display("sarreset: %0d unknown output bits %s, inputs at %s",
                 found, phase, level == 2 ? "X" : level == 1 ? "1" : "0");
      unknown_outputs += found;
    end
  endtask

  task automatic clock_once();
    #10 clk = '1;
    #10 clk = '0;
  endtask

  initial begin
    if (unknown_bits(7'bx0z1x10) != 3)
      $fatal(1, "sarreset: the count of unknown bits is wrong");

    // RESET FROM TIME 0
    // Every input is driven by a nonblocking assignment at time 0, so the
    // registers already wait on the falling edge of rst_n (X to 0) when it
    // arrives. A blocking one would race their first wait.
    rst_n <= 1'b0;
    clk   <= {1'bx, 1'b1, 1'b0};
    start <= {1'bx, 1'b1, 1'b0};
    above <= {1'bx, 1'b1, 1'b0};
    #20 check("with reset asserted from time 0");

    // RELEASE
    rst_n = 1'b1;
    #20 check("after reset is released, before a clock");

    // RESET IN A SEARCH
    // Four clocks leave bit 2 under test: code 111100 when above is low,
    // 000100 when it is high and unknown bits when it is X.
    clk   = '0;
    start = '1;
    above = {1'bx, 1'b1, 1'b0};
    clock_once();
    start = '0;
    repeat (3) clock_once();
    if (code[0] !== 6'b111100 || code[1] !== 6'b000100 || done[1:0] !== 2'b00
        || unknown_bits({1'b0, code[2]}) == 0)
      $fatal(1, "sarreset: the search is not under way before the reset (codes %b %b %b)",
             code[0], code[1], code[2]);

    #5 rst_n = 1'b0;
    #5 check("after reset in a search");
    clock_once();
    check("after a clock with reset asserted in a search");

    #10 rst_n = 1'b1;
    #10 check("after reset in a search is released, before a clock");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
