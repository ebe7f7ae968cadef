// Code register of the trim DAC. A code on D is taken on the rising edge of
// CLK while LOAD is high, and RST_N clears the register to code 0 at once,
// whatever the clock does. The decoder follows the register, so every switch
// of the array moves after one clock edge and never while D is changing.
module ikatrim_ctrl (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       LOAD,
  input  logic [9:0] D,
  output logic [9:0] CODE
);

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      CODE <= '0;
    else if (LOAD)
      CODE <= D;
  end

endmodule
