`timescale 1ns/1ps

module encoder_reset_tb;

  localparam real PERIOD = 4.0;  // ns
  localparam int RESET_CYCLES = 4;
  localparam int RUN_CYCLES = 6;

  logic [15:1] T = 15'h00ff;
  logic        CLKD = 1'b0;
  logic        RST_N = 1'b0;
  wire  [3:0]  D;

  encoder dut (.T(T), .CLKD(CLKD), .RST_N(RST_N), .D(D));

  always #(PERIOD / 2) CLKD = ~CLKD;

  // SAMPLES
  // RST_N is low from time 0, so D is only required to be known after the first rising
  // edge. Every sample from there on, in reset and after release, counts its X and Z bits.
  int unknown = 0;
  int samples = 0;

  task automatic sample();
    @(negedge CLKD);
    for (int b = 0; b < 4; b++)
      if ($isunknown(D[b])) unknown++;
    samples++;
  endtask

  initial begin
    @(posedge CLKD);
    repeat (RESET_CYCLES) sample();

    RST_N = 1'b1;
    for (int n = 0; n < RUN_CYCLES; n++) begin
      T = {T[14:1], ~T[15]};
      sample();
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
