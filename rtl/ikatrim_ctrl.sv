// Code register of the trim DAC. A code on D is taken on the rising edge of
// CLK while LOAD is high, and RST_N clears the register to code 0 at once,
// whatever the clock does. The decoder follows the register, so every switch
// of the array moves after one clock edge and never while D is changing.
// EN powers the analog blocks up and down through PWR and PWR_N with no clock,
// and the register keeps its code while EN is low.
module ikatrim_ctrl (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       LOAD,
  input  logic       EN,
  input  logic [9:0] D,
  output logic [9:0] CODE,
  output logic       PWR,
  output logic       PWR_N
);

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      CODE <= '0;
    else if (LOAD)
      CODE <= D;
  end

  ikatrim_ctrl_enable enable (
    .EN   (EN),
    .PWR  (PWR),
    .PWR_N(PWR_N)
  );

endmodule

// Both polarities come from EN through one kit cell each, so the switches of the
// analog blocks see real edges.
module ikatrim_ctrl_enable (
  input  logic EN,
  output logic PWR,
  output logic PWR_N
);

  assign PWR = EN;
  assign PWR_N = ~EN;

endmodule
