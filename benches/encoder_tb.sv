`timescale 1ns/1ps

module encoder_tb;

  localparam real PERIOD = 4.0;  // ns, the flow's clock
  localparam int WORDS = 1 << 15;
  localparam int LATENCY = 2;    // thermometer and output registers

  logic [15:1] T = '0;
  logic        CLKD = 1'b0;
  logic        RST_N = 1'b0;
  wire  [3:0]  D;

  encoder dut (.T(T), .CLKD(CLKD), .RST_N(RST_N), .D(D));

  always #(PERIOD / 2) CLKD = ~CLKD;

  // REFERENCE ENCODER
  // Each output bit b is the OR, over every odd multiple k of 2**b, of the filtered
  // thermometer at k and not at k + 2**b, with the filtered line tied to 0 at 16.
  function automatic logic [3:0] reference(input logic [15:1] word);
    logic [16:0] line;
    logic [16:0] filtered;
    logic [3:0]  code;
    int votes;
    int step;

    line = {1'b0, word, 1'b1};
    filtered = line;
    for (int k = 1; k <= 15; k++) begin
      votes = line[k - 1] + line[k] + line[k + 1];
      filtered[k] = (votes >= 2);
    end

    code = '0;
    for (int b = 0; b < 4; b++) begin
      step = 1 << b;
      for (int k = step; k < 16; k += 2 * step)
        if (filtered[k] && !filtered[k + step]) code[b] = 1'b1;
    end
    return code;
  endfunction

  // STIMULUS AND CHECK
  // Words change on the falling edge, so the zero-delay cell models see no race with the
  // rising edge. At each falling edge D holds the code of the word driven LATENCY edges before.
  int failures = 0;
  int checked = 0;
  logic [15:1] applied [$];
  logic [3:0]  expected [$];

  initial begin
    repeat (3) @(negedge CLKD);
    RST_N = 1'b1;

    for (int n = 0; n < WORDS + LATENCY; n++) begin
      @(negedge CLKD);
      if (n >= LATENCY) begin
        if (D !== expected[0]) begin
          if (failures < 10)
            $display("mismatch: T = %015b, D = %b, expected %b", applied[0], D, expected[0]);
          failures++;
        end
        checked++;
        void'(expected.pop_front());
        void'(applied.pop_front());
      end
      if (n < WORDS) begin
        T = n[14:0];
        expected.push_back(reference(T));
        applied.push_back(T);
      end
    end

    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
