// Replays a vector file on dco_ctrl and compares T after every clock with the model's.

`timescale 1ps / 1ps

module dco_ctrl_tb;

  localparam int MaxVectors = 1 << 16;
  localparam int HalfPeriod = 1111;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        dwa;
  logic [17:0] word;
  logic [63:0] t;

  dco_ctrl dut (.clk(clk), .rst_n(rst_n), .dwa(dwa), .word(word), .t(t));

  // stimulus: bit 21 dwa, bit 20 rst_n, bits 17:0 word; expected: bit 64 check flag, bits 63:0 T
  logic [23:0] stimulus [MaxVectors];
  logic [67:0] expected [MaxVectors];

  int vector_count;
  int checked = 0;
  int mismatches = 0;
  int unknown_bits = 0;
  string stimulus_file, expected_file;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_file) ||
        !$value$plusargs("expected=%s", expected_file) ||
        !$value$plusargs("count=%d", vector_count)) begin
      $display("error: +stimulus, +expected and +count are required");
      $finish;
    end
    $readmemh(stimulus_file, stimulus, 0, vector_count - 1);
    $readmemh(expected_file, expected, 0, vector_count - 1);

    for (int index = 0; index < vector_count; index++) begin
      dwa   = stimulus[index][21];
      rst_n = stimulus[index][20];
      word  = stimulus[index][17:0];
      #HalfPeriod clk = 1'b1;
      #HalfPeriod clk = 1'b0;

      if (expected[index][64] === 1'b1) begin
        checked++;
        if ($isunknown(t))
          for (int bit_index = 0; bit_index < 64; bit_index++)
            if ($isunknown(t[bit_index]))
              unknown_bits++;
        if (t !== expected[index][63:0]) begin
          mismatches++;
          if (mismatches <= 10)
            $display("mismatch at clock %0d: t %h, model %h", index, t, expected[index][63:0]);
        end
      end
    end

    $display("checked_clocks %0d", checked);
    $display("mismatches %0d", mismatches);
    $display("unknown_bits %0d", unknown_bits);
    $finish;
  end

endmodule
