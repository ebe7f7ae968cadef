// Code register and decoder around the real-number model, nominal parameters
`timescale 1ns / 1ps

module tb_ikatrim_logic;

  // The nominal model adds at most 15 branch currents in double precision, and
  // its rounding error stays below 1e-19 A. We take 1e-12 A (1e-5 LSB), far
  // above that and far below the 100 nA of a wrong bit.
  localparam real TOLERANCE = 1e-12;
  localparam real ZERO_CURRENT = 3.6e-6;
  localparam real LSB = 100e-9;
  localparam int RANDOM_CYCLES = 600;
  localparam int SHOWN = 10;

  logic       CLK;
  logic       RST_N;
  logic       LOAD;
  logic       EN;
  logic [9:0] D;
  real        VPIN = 0.6;
  real        IOUT;

  ikatrim dut (
    .CLK  (CLK),
    .RST_N(RST_N),
    .LOAD (LOAD),
    .EN   (EN),
    .D    (D),
    .VPIN (VPIN),
    .IOUT (IOUT)
  );

  wire [9:0]  code = dut.logic_block.ctrl.CODE;
  wire [13:0] sw_a_n = dut.sw_a_n;
  wire [13:0] sw_b_n = dut.sw_b_n;
  wire        pwr = dut.pwr;
  wire        pwr_n = dut.pwr_n;

  int         failures = 0;
  int         unknown_outputs = 0;
  int         loads = 0;
  int         checks = 0;
  int         reset_samples = 0;
  logic [9:0] expected;
  int         seed = 32'h1ca7;
  bit         reset_acted = 0;
  bit         clock_running = 0;

  function automatic real current_of(input int value);
    return ZERO_CURRENT + value * LSB;
  endfunction

  function automatic bit current_wrong(input real current, input int value);
    // a NaN fails every comparison, so it is caught by the negation
    real error = current - current_of(value);
    return !(error <= TOLERANCE && error >= -TOLERANCE);
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= SHOWN)
      $display("logic: %0.2f ns: %s", $realtime, what);
  endtask

  // Clock
  always begin
    #5;
    if (clock_running) CLK = ~CLK;
  end

  // Unknown outputs
  // Sampled 0.25 ns off the 0.5 ns grid that every stimulus moves on, so each
  // sample sees settled values. Every output counts on its own.
  initial begin
    #0.25;
    forever begin
      if (reset_acted) begin
        if ($isunknown(code)) unknown_outputs++;
        if ($isunknown(sw_a_n)) unknown_outputs++;
        if ($isunknown(sw_b_n)) unknown_outputs++;
        if ($isunknown({pwr, pwr_n})) unknown_outputs++;
        if (IOUT != IOUT) unknown_outputs++;
        if (RST_N === 1'b0) begin
          reset_samples++;
          if (code !== 10'd0 || (EN ? current_wrong(IOUT, 0) : IOUT != 0.0))
            fail($sformatf("reset held, code %b, IOUT %g A", code, IOUT));
        end
      end
      #0.5;
    end
  end

  // Watchdog
  initial begin
    #100us;
    $fatal(1, "logic: watchdog expired");
  end

  // Register, power drives and pin after an edge. With EN low the pin
  // carries nothing and the register still holds and loads.
  task automatic check(input string where);
    real wanted;
    checks++;
    wanted = EN ? current_of(expected) : 0.0;
    if (code !== expected)
      fail($sformatf("%s: code %b, expected %0d", where, code, expected));
    else if (pwr !== EN || pwr_n !== !EN)
      fail($sformatf("%s: EN %b, PWR %b, PWR_N %b", where, EN, pwr, pwr_n));
    else if (!(IOUT - wanted <= TOLERANCE && IOUT - wanted >= -TOLERANCE))
      fail($sformatf("%s: code %0d, EN %b, IOUT %g A, expected %g A", where, expected, EN,
                     IOUT, wanted));
  endtask

  task automatic next_edge();
    @(posedge CLK);
    #1;
  endtask

  // One clock cycle, starting 1 ns after a rising edge. LOAD and D are set
  // 2 ns after the edge. On a hold cycle D moves again and LOAD pulses across
  // the falling edge, so a register taking LOAD on the wrong edge or as a
  // level loads the wrong code.
  task automatic cycle(input bit load, input logic [9:0] data);
    #1;
    LOAD = load;
    D = data;
    if (!load) begin
      #2 LOAD = 1'b1;
      D = $random(seed);
      #2 LOAD = 1'b0;
      #2 D = $random(seed);
      #2;
    end else begin
      #8;
    end
    expected = load ? data : expected;
    if (load) loads++;
    VPIN = 0.2 + 0.4 * (loads % 3);
    #1 check(load ? "load" : "hold");
  endtask

  task automatic load_code(input logic [9:0] data);
    cycle(1'b1, data);
    cycle(1'b0, 10'd0);
  endtask

  // Reset while D and LOAD toggle every 0.5 ns, for the given time
  task automatic disturb(input realtime duration);
    repeat (int'(duration / 0.5)) begin
      D = $random(seed);
      LOAD = $random(seed);
      #0.5;
    end
  endtask

  logic [9:0] corners [] = '{
    10'd0, 10'd1, 10'd2, 10'd31, 10'd32, 10'd63, 10'd64, 10'd65, 10'd127, 10'd128,
    10'd129, 10'd255, 10'd256, 10'd383, 10'd384, 10'd511, 10'd512, 10'd513, 10'd639,
    10'd640, 10'd767, 10'd768, 10'd895, 10'd896, 10'd1022, 10'd1023, 10'd0, 10'd1023,
    10'd511, 10'd512, 10'd127, 10'd896, 10'h155, 10'h2aa, 10'd1
  };

  initial begin
    // Power-up
    // Every input but EN starts unknown, so the register and the pin do too.
    // EN is a static enable of the host and is high from the start.
    EN = 1'b1;
    #10;
    if (!$isunknown(code) || IOUT == IOUT)
      fail($sformatf("before reset: code %b and IOUT %g A are not unknown", code, IOUT));

    // Reset from the unknown state
    // The clock starts (rising edges at 20, 30, 40 ns) and loads run with RST_N
    // still unknown. Reset is asserted at 43 ns, 3 ns after a rising edge, and
    // the register must clear before the next edge.
    #8;
    CLK = 1'b0;
    clock_running = 1;
    disturb(25);
    RST_N = 1'b0;
    reset_acted = 1;
    disturb(52);

    // Release mid-cycle, hold, then load
    LOAD = 1'b0;
    D = $random(seed);
    #2 RST_N = 1'b1;
    expected = 10'd0;
    next_edge();
    check("release");
    cycle(1'b0, 10'd0);
    load_code(10'h2a5);
    load_code(10'h15a);

    // Corner codes
    foreach (corners[n]) load_code(corners[n]);

    // Walking ones and zeros
    for (int k = 0; k < 10; k++) begin
      load_code(10'd1 << k);
      load_code(~(10'd1 << k));
    end

    // Random loads and holds
    for (int n = 0; n < RANDOM_CYCLES; n++) begin
      logic [9:0] data;
      data = $random(seed);
      cycle(($random(seed) & 3) != 0, data);
    end

    // Reset mid-cycle from full scale
    // asserted 0.5 ns before a falling edge with LOAD high and D toggling
    load_code(10'd1023);
    #2;
    disturb(1.5);
    LOAD = 1'b1;
    RST_N = 1'b0;
    disturb(30);
    LOAD = 1'b0;
    #1 RST_N = 1'b1;
    expected = 10'd0;
    next_edge();
    check("release after a loaded code");
    cycle(1'b0, 10'd0);
    load_code(10'd640);

    // Reset on a rising edge
    // The edge also has LOAD high, and reset must win.
    #1;
    LOAD = 1'b1;
    D = 10'd777;
    #8 RST_N = 1'b0;
    #4 LOAD = 1'b0;
    #2 RST_N = 1'b1;
    expected = 10'd0;
    next_edge();
    check("reset on an edge");
    load_code(10'd777);

    // Reset with the clock stopped low
    #5 clock_running = 0;
    #20;
    LOAD = 1'b1;
    D = 10'd300;
    #1 RST_N = 1'b0;
    disturb(20);
    LOAD = 1'b0;
    #1 RST_N = 1'b1;
    expected = 10'd0;
    #1 check("reset without a clock");
    #2 clock_running = 1;
    next_edge();
    check("clock restarted");
    load_code(10'd1022);

    // Power-down with the clock stopped
    // EN acts with no clock, and the code comes back with it.
    load_code(10'd513);
    #5 clock_running = 0;
    #20 EN = 1'b0;
    #1 check("EN low without a clock");
    #10 EN = 1'b1;
    #1 check("EN high without a clock");

    // Loads and a reset while powered down
    #1 EN = 1'b0;
    #2 clock_running = 1;
    next_edge();
    check("EN low, clock restarted");
    load_code(10'd900);
    load_code(10'd37);
    #1 RST_N = 1'b0;
    expected = 10'd0;
    #2 check("reset while powered down");
    RST_N = 1'b1;
    load_code(10'd700);
    #1 EN = 1'b1;
    #1 check("EN high after loads");
    next_edge();
    check("EN high, next edge");
    load_code(10'd3);

    if (checks == 0 || reset_samples == 0)
      fail($sformatf("%0d checks and %0d reset samples", checks, reset_samples));

    $display("logic.failures = %0d", failures);
    $display("logic.reset_unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
