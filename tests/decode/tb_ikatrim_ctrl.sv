// Random loads, resets and enables of ikatrim_ctrl, RTL or gate netlist
`timescale 1ns / 1ps

module tb_ikatrim_ctrl;

  localparam int CYCLES = 2000;

  logic       CLK = 1'b0;
  logic       RST_N;
  logic       LOAD;
  logic       EN;
  logic [9:0] D;
  logic [9:0] CODE;
  logic       PWR;
  logic       PWR_N;
  logic [9:0] expected;
  int passed = 0;
  int failed = 0;
  int seed = 32'h5eed;

  ikatrim_ctrl dut (.CLK(CLK), .RST_N(RST_N), .LOAD(LOAD), .EN(EN), .D(D), .CODE(CODE),
                    .PWR(PWR), .PWR_N(PWR_N));

  // rising edges at 5 ns past every multiple of 10 ns
  always #5 CLK = ~CLK;

  // The gate models have a unit delay per cell, so the register settles
  // 2 ns after an edge. Checks are 3 ns after every change.
  task automatic check(input string where);
    if (CODE === expected) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 10)
        $display("%0t ps %s: CODE %b, expected %b", $time, where, CODE, expected);
    end
  endtask

  // EN reaches PWR and PWR_N without a clock, and never touches the code
  task automatic check_power(input string where);
    if (PWR === EN && PWR_N === !EN) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 10)
        $display("%0t ps %s: EN %b, PWR %b, PWR_N %b", $time, where, EN, PWR, PWR_N);
    end
  endtask

  initial begin
    // Power-up with every input unknown, then reset 4 ns after an edge
    repeat (2) @(posedge CLK);
    #4 RST_N = 1'b0;
    expected = '0;
    #4 check("reset from unknown");

    // Each cycle: settle after the edge, new inputs 4 ns after it, a reset
    // asserted or released now and then, D moving again at 6 ns
    for (int n = 0; n < CYCLES; n++) begin
      @(posedge CLK);
      if (RST_N === 1'b0)
        expected = '0;
      else if (LOAD === 1'b1)
        expected = D;
      #3 check("edge");

      #1;
      LOAD = $random(seed);
      D = $random(seed);
      if (RST_N ? ($random(seed) & 15) == 0 : ($random(seed) & 3) == 0) begin
        RST_N = !RST_N;
        if (!RST_N) expected = '0;
      end
      #2 D = $random(seed);
      EN = $random(seed);
      #1 check("mid-cycle");
      check_power("mid-cycle");
    end

    $display("ctrl: %0d passed, %0d failed", passed, failed);
    if (failed != 0 || passed != 3 * CYCLES + 1)
      $fatal(0);
    $finish(0);
  end

endmodule
