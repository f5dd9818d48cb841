// Thermometer register, majority bubble filter, thermometer-to-binary encoder and output register.

module encoder (
  input  logic [15:1] T,
  input  logic        CLKD,
  input  logic        RST_N,
  output logic [3:0]  D
);

  logic [15:1] thermometer;
  logic [16:0] padded;
  logic [15:1] filtered;
  logic [3:0]  code;

  // THERMOMETER REGISTER
  // A late comparator then costs one LSB at most, because every sum of
  // products below sees the same registered value of it.
  always_ff @(posedge CLKD or negedge RST_N) begin
    if (!RST_N) thermometer <= '0;
    else        thermometer <= T;
  end

  // BUBBLE FILTER
  assign padded = {1'b0, thermometer, 1'b1};

  always_comb begin
    for (int k = 1; k <= 15; k++) begin
      filtered[k] = (padded[k-1] & padded[k]) | (padded[k] & padded[k+1])
                  | (padded[k-1] & padded[k+1]);
    end
  end

  // THERMOMETER TO BINARY
  assign code[3] = filtered[8];
  assign code[2] = (filtered[4] & ~filtered[8]) | filtered[12];
  assign code[1] = (filtered[2] & ~filtered[4]) | (filtered[6] & ~filtered[8])
                 | (filtered[10] & ~filtered[12]) | filtered[14];
  assign code[0] = (filtered[1] & ~filtered[2]) | (filtered[3] & ~filtered[4])
                 | (filtered[5] & ~filtered[6]) | (filtered[7] & ~filtered[8])
                 | (filtered[9] & ~filtered[10]) | (filtered[11] & ~filtered[12])
                 | (filtered[13] & ~filtered[14]) | filtered[15];

  // OUTPUT REGISTER
  always_ff @(posedge CLKD or negedge RST_N) begin
    if (!RST_N) D <= 4'd0;
    else        D <= code;
  end

endmodule
