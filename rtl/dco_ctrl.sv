// Fine control of the DCO: the upper 6 bits of the frequency word set a DAC level and a 1-1 MASH
// on the lower 12 bits dithers it by -1 to +2, so T[63:0] carries the thermometer code of level
// upper + y (0 to 64). The four candidate codes (upper-1 to upper+2, clamped) are registered ahead
// of time and a registered one-hot y picks each bit through a 4:1 mux, and T is registered once
// more so that the select skew never glitches the DAC. T follows the word six clocks late.

module dco_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [17:0] word,
  output logic [63:0] t
);

  localparam int UpperDelay = 4;

  // input register
  logic [17:0] word_q;

  always_ff @(posedge clk)
    word_q <= word;

  // modulator
  logic signed [2:0] y;

  mash11 modulator (
    .clk   (clk),
    .rst_n (rst_n),
    .x     (word_q[11:0]),
    .y     (y)
  );

  // The upper code waits for the modulator, so that a level always pairs the upper code and the
  // fraction of the same word. This chain and the code registers have no reset because they
  // carry the word's own level to T while rst_n is low.
  logic [5:0] upper [UpperDelay];

  always_ff @(posedge clk) begin
    upper[0] <= word_q[17:12];
    for (int stage = 1; stage < UpperDelay; stage++)
      upper[stage] <= upper[stage-1];
  end

  // candidate codes, bit i of level L is (L > i)
  logic [63:0] code [4];

  always_ff @(posedge clk)
    for (int offset = 0; offset < 4; offset++)
      for (int bit_index = 0; bit_index < 64; bit_index++)
        code[offset][bit_index] <= (7'(upper[UpperDelay-1]) + 7'(offset)) > 7'(bit_index + 1);

  // one-hot select, select[k] picks level upper - 1 + k
  logic [3:0] select;

  always_ff @(posedge clk) begin
    if (!rst_n)
      select <= 4'b0010;
    else
      case (y)
        -3'sd1:  select <= 4'b0001;
        3'sd1:   select <= 4'b0100;
        3'sd2:   select <= 4'b1000;
        default: select <= 4'b0010;
      endcase
  end

  // output mux and register
  always_ff @(posedge clk)
    for (int bit_index = 0; bit_index < 64; bit_index++)
      t[bit_index] <= (select[0] & code[0][bit_index]) | (select[1] & code[1][bit_index])
                    | (select[2] & code[2][bit_index]) | (select[3] & code[3][bit_index]);

endmodule
