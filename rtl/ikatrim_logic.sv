// Logic of the trim DAC: the code register and the switch decoder behind it.
module ikatrim_logic (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        LOAD,
  input  logic        EN,
  input  logic [9:0]  D,
  output logic [13:0] SW_A_N,
  output logic [13:0] SW_B_N,
  output logic        PWR,
  output logic        PWR_N
);

  logic [9:0] code;

  ikatrim_ctrl ctrl (
    .CLK  (CLK),
    .RST_N(RST_N),
    .LOAD (LOAD),
    .EN   (EN),
    .D    (D),
    .CODE (code),
    .PWR  (PWR),
    .PWR_N(PWR_N)
  );

  ikatrim_decode decode (
    .D     (code),
    .SW_A_N(SW_A_N),
    .SW_B_N(SW_B_N)
  );

endmodule
