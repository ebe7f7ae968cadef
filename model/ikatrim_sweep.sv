`timescale 1ns / 1ps
// Every code loaded through the model's register, in order, with the pin held
// through 1 kohm to 0.9 V as in the linearity sweep. Prints "model CODE CURRENT".
module ikatrim_sweep;

  localparam real V_LOAD = 0.9;
  localparam real R_LOAD = 1e3;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       load = 1'b0;
  logic [9:0] d = '0;
  real        vpin = V_LOAD;
  real        iout;

  ikatrim dut (
    .CLK  (clk),
    .RST_N(rst_n),
    .LOAD (load),
    .EN   (1'b1),
    .D    (d),
    .VPIN (vpin),
    .IOUT (iout)
  );

  always #5 clk = ~clk;

  initial begin
    #2 rst_n = 1'b1;
    for (int code = 0; code < 1024; code++) begin
      @(negedge clk);
      d = 10'(code);
      load = 1'b1;
      @(negedge clk);
      load = 1'b0;

      // the pin voltage follows the current; a few passes settle it
      repeat (4) begin
        vpin = V_LOAD + R_LOAD * iout;
        #0.1;
      end
      $display("model %0d %.12e", code, iout);
    end
    $display("model done");
    $finish(0);
  end

endmodule
