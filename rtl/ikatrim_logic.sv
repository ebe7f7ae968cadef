// Logic of the trim DAC: the code register and the switch decoder behind it.
module ikatrim_logic (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        LOAD,
  input  logic [9:0]  D,
  output logic [13:0] SW_A_N,
  output logic [13:0] SW_B_N
);

  logic [9:0] code;

  ikatrim_ctrl ctrl (
    .CLK  (CLK),
    .RST_N(RST_N),
    .LOAD (LOAD),
    .D    (D),
    .CODE (code)
  );

  ikatrim_decode decode (
    .D     (code),
    .SW_A_N(SW_A_N),
    .SW_B_N(SW_B_N)
  );

endmodule
