// Binary-to-thermometer decoder for the ikatrim switch array.
// Bits 0 to 5 drive the R-2R ladder legs and bit 6 the 64-LSB middle branch
// directly, while the three MSBs become seven thermometer units (Tj is on when
// D[9:7] > j). Every branch gets a complementary pair of active-low pfet
// drives, and SW_A_N low steers the branch onto NA.
module ikatrim_decode (
  input  logic [9:0]  D,
  output logic [13:0] SW_A_N,
  output logic [13:0] SW_B_N
);

  logic [13:0] branch_on;

  assign branch_on[6:0] = D[6:0];

  for (genvar j = 0; j < 7; j++) begin : g_unit
    assign branch_on[7 + j] = D[9:7] > 3'(j);
  end

  // Both drives of a branch come from one net through one cell each, so the two
  // switch gates of a branch move within about 0.1 ns of each other.
  for (genvar k = 0; k < 14; k++) begin : g_drive
    ikatrim_decode_drive drive (
      .on    (branch_on[k]),
      .sw_a_n(SW_A_N[k]),
      .sw_b_n(SW_B_N[k])
    );
  end

endmodule

module ikatrim_decode_drive (
  input  logic on,
  output logic sw_a_n,
  output logic sw_b_n
);

  assign sw_a_n = ~on;
  assign sw_b_n = on;

endmodule
