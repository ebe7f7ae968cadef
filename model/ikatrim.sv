`timescale 1ns / 1ps
// Real-number model of the trim DAC, register and decoder included. The pin
// current is what servo A's node carries, passed through the mirror: the bleed
// plus every branch that the decoder steers to NA, corrected for the servo
// offsets acting through the ladder, then the copy's transfer at that master
// current and its output conductance against the pin voltage. Every figure
// comes from block benches of one corner and seed (read_parameters); without a
// file the model is the ideal DAC with the nominal bleed. With EN low the
// analog blocks are off and the pin carries nothing, while the register keeps
// its code.
module ikatrim (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       LOAD,
  input  logic       EN,
  input  logic [9:0] D,
  input  real        VPIN,
  output real        IOUT = 0.0 / 0.0
);

  localparam int BRANCHES = 14;
  localparam int LEGS = 6;
  localparam int MAX_POINTS = 32;

  // branch currents with both nodes at VREF: legs 0 to 5, middle 6, units 7 to 13
  real i_branch [BRANCHES];

  // node currents at code 0: the bleeds, and on NB every branch and the termination
  real i_zero_a;
  real i_zero_b;

  // ladder conductance between legs, 6 being the termination that stays on NB
  real g_ladder [LEGS + 1][LEGS + 1];

  // mirror, against the current that node A draws from master A's cascode,
  // with the pin voltage at which each point was taken
  int  points;
  real t_node_a [MAX_POINTS];
  real t_node_b [MAX_POINTS];
  real t_pin    [MAX_POINTS];
  real t_v_pin  [MAX_POINTS];
  real t_gout   [MAX_POINTS];
  real t_off_a  [MAX_POINTS];
  real t_off_b  [MAX_POINTS];

  logic [13:0] sw_a_n;
  logic [13:0] sw_b_n;
  logic        pwr;
  logic        pwr_n;

  ikatrim_logic logic_block (
    .CLK   (CLK),
    .RST_N (RST_N),
    .LOAD  (LOAD),
    .EN    (EN),
    .D     (D),
    .SW_A_N(sw_a_n),
    .SW_B_N(sw_b_n),
    .PWR   (pwr),
    .PWR_N (pwr_n)
  );

  // pin current
  bit  loaded;

  always @(sw_a_n, sw_b_n, pwr, pwr_n, VPIN, loaded) IOUT = pin_current();

  function automatic real pin_current();
    real  i_a0, i_b0, dv, g_split, i_a;
    logic on_a [LEGS + 1];
    if ((^{pwr, pwr_n}) === 1'bx || pwr == pwr_n)
      return 0.0 / 0.0;
    if (!pwr)
      return 0.0;
    if ((^{sw_a_n, sw_b_n}) === 1'bx || (sw_a_n ^ sw_b_n) != 14'h3fff)
      return 0.0 / 0.0;

    // branches steered to NA, and the rest on NB
    i_a0 = i_zero_a;
    for (int k = 0; k < BRANCHES; k++)
      if (!sw_a_n[k]) i_a0 += i_branch[k];
    i_b0 = i_zero_b - (i_a0 - i_zero_a);

    // NA - NB moves current between the ladder legs on either node
    for (int k = 0; k < LEGS; k++) on_a[k] = !sw_a_n[k];
    on_a[LEGS] = 1'b0;
    g_split = 0.0;
    for (int k = 0; k <= LEGS; k++)
      for (int j = 0; j <= LEGS; j++)
        if (on_a[k] && !on_a[j]) g_split += g_ladder[k][j];
    dv = table_linear(i_a0, 0) - table_linear(i_b0, 1);
    i_a = i_a0 + dv * g_split;

    // copy of master A into the pin
    return transfer(i_a) + table_linear(i_a, 2) * (VPIN - table_linear(i_a, 3));
  endfunction

  // Offsets and output conductance, linear between the measured points: 0 is
  // servo A's offset against its node current, 1 servo B's, 2 the copy's
  // output conductance and 3 the pin voltage of the point, both against node
  // A's current
  function automatic real table_linear(input real x, input int column);
    real xs [MAX_POINTS];
    real ys [MAX_POINTS];
    int  p;
    for (int n = 0; n < points; n++) begin
      xs[n] = column == 1 ? t_node_b[n] : t_node_a[n];
      ys[n] = value_at(column, n);
    end
    if (xs[0] > xs[points - 1]) begin
      for (int n = 0; n < points; n++) begin
        xs[n] = column == 1 ? t_node_b[points - 1 - n] : t_node_a[points - 1 - n];
        ys[n] = value_at(column, points - 1 - n);
      end
    end
    p = 0;
    while (p < points - 2 && x > xs[p + 1]) p++;
    return ys[p] + (ys[p + 1] - ys[p]) * (x - xs[p]) / (xs[p + 1] - xs[p]);
  endfunction

  function automatic real value_at(input int column, input int n);
    case (column)
      0: return t_off_a[n];
      1: return t_off_b[n];
      2: return t_gout[n];
      default: return t_v_pin[n];
    endcase
  endfunction

  // The copy's current is smooth in the master's, but its threshold mismatch
  // bends it with the square root of the current, so a straight line between
  // points is not enough. A cubic Hermite segment with three-point slopes is.
  function automatic real transfer(input real x);
    int  p;
    real h, s, m0, m1;
    p = 0;
    while (p < points - 2 && x > t_node_a[p + 1]) p++;
    h = t_node_a[p + 1] - t_node_a[p];
    s = (x - t_node_a[p]) / h;
    m0 = slope(p);
    m1 = slope(p + 1);
    return (2*s*s*s - 3*s*s + 1) * t_pin[p] + (s*s*s - 2*s*s + s) * h * m0
         + (-2*s*s*s + 3*s*s) * t_pin[p + 1] + (s*s*s - s*s) * h * m1;
  endfunction

  function automatic real slope(input int p);
    real h0, h1, d0, d1;
    if (p == 0)
      return (t_pin[1] - t_pin[0]) / (t_node_a[1] - t_node_a[0]);
    if (p == points - 1)
      return (t_pin[p] - t_pin[p - 1]) / (t_node_a[p] - t_node_a[p - 1]);
    h0 = t_node_a[p] - t_node_a[p - 1];
    h1 = t_node_a[p + 1] - t_node_a[p];
    d0 = (t_pin[p] - t_pin[p - 1]) / h0;
    d1 = (t_pin[p + 1] - t_pin[p]) / h1;
    return (h1 * d0 + h0 * d1) / (h0 + h1);
  endfunction

  // Nominal DAC, then the block benches' figures if +ikatrim_parameters=FILE
  // names a file of "name index value" lines
  initial begin
    string path;
    for (int k = 0; k < LEGS; k++) i_branch[k] = 100e-9 * (1 << k);
    i_branch[6] = 6.4e-6;
    for (int k = 7; k < BRANCHES; k++) i_branch[k] = 12.8e-6;
    i_zero_a = 3.6e-6;
    i_zero_b = 3.6e-6 + 102.4e-6;
    for (int k = 0; k <= LEGS; k++)
      for (int j = 0; j <= LEGS; j++) g_ladder[k][j] = 0.0;
    points = 2;
    t_node_a[0] = 0.0;    t_node_a[1] = 110e-6;
    t_node_b[0] = 0.0;    t_node_b[1] = 110e-6;
    t_pin[0]    = 0.0;    t_pin[1]    = 110e-6;
    t_v_pin[0]  = 0.9;    t_v_pin[1]  = 1.0;
    t_gout[0]   = 0.0;    t_gout[1]   = 0.0;
    t_off_a[0]  = 0.0;    t_off_a[1]  = 0.0;
    t_off_b[0]  = 0.0;    t_off_b[1]  = 0.0;
    if ($value$plusargs("ikatrim_parameters=%s", path)) read_parameters(path);
    loaded = 1'b1;
    IOUT = pin_current();
  end

  task automatic check_index(input logic [8*16-1:0] name, input int index, input int size, input string path);
    if (index < 0 || index >= size) $fatal(1, "ikatrim: %s index %0d is out of range in %s", name, index, path);
  endtask

  // Every index must lie in its table, every transfer point must have all six
  // figures, and node A's current must rise from point to point.
  task automatic read_parameters(input string path);
    int    fd, index, count;
    // a packed name, because Icarus reads %s into a string variable as empty
    logic [8*16-1:0] name;
    real   value;
    int    seen [7];
    int    column;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ikatrim: cannot open %s", path);
    points = 0;
    for (int c = 0; c < 7; c++) seen[c] = 0;
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %d %g\n", name, index, value);
      if (count != 3) begin
        if (!$feof(fd) || count > 0) $fatal(1, "ikatrim: unreadable line in %s", path);
        break;
      end
      column = -1;
      case (name)
        "i_branch": begin check_index(name, index, BRANCHES, path); i_branch[index] = value; end
        "i_zero_a": i_zero_a = value;
        "i_zero_b": i_zero_b = value;
        "g_ladder": begin
          check_index(name, index / 10, LEGS + 1, path);
          check_index(name, index % 10, LEGS + 1, path);
          g_ladder[index / 10][index % 10] = value;
        end
        "t_node_a": begin t_node_a[index] = value; column = 0; end
        "t_node_b": begin t_node_b[index] = value; column = 1; end
        "t_pin":    begin t_pin[index] = value;    column = 2; end
        "t_v_pin":  begin t_v_pin[index] = value;  column = 3; end
        "t_gout":   begin t_gout[index] = value;   column = 4; end
        "t_off_a":  begin t_off_a[index] = value;  column = 5; end
        "t_off_b":  begin t_off_b[index] = value;  column = 6; end
        default:    $fatal(1, "ikatrim: unknown parameter %s in %s", name, path);
      endcase
      if (column >= 0) begin
        check_index(name, index, MAX_POINTS, path);
        seen[column]++;
      end
      if (column == 0 && index >= points) points = index + 1;
    end
    $fclose(fd);
    if (points < 2) $fatal(1, "ikatrim: fewer than two transfer points in %s", path);
    for (int c = 0; c < 7; c++)
      if (seen[c] != points) $fatal(1, "ikatrim: transfer column %0d has %0d points, t_node_a %0d, in %s", c, seen[c], points, path);
    for (int n = 1; n < points; n++)
      if (t_node_a[n] <= t_node_a[n - 1]) $fatal(1, "ikatrim: t_node_a does not rise at point %0d in %s", n, path);
  endtask

endmodule
