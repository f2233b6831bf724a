// Fine control of the DCO: the upper 6 bits of the frequency word set a DAC level and a 1-1 MASH
// on the lower 12 bits dithers it by -1 to +2, so T[63:0] selects level = upper + y units (0 to
// 64). With dwa low they are units 0 to level-1, the thermometer code. With dwa high they are the
// level units that follow the last unit used, modulo 64 (data-weighted averaging). Either way the
// selection is registered as its first and end unit and a wrap flag, T decodes it into its own
// registers, and T follows the word six clocks late.

module dco_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        dwa,
  input  logic [17:0] word,
  output logic [63:0] t
);

  localparam int UpperDelay = 4;
  localparam int Units = 64;

  // input register
  logic [17:0] word_q;

  always_ff @(posedge clk)
    word_q <= word;

  // dwa is a static pin set from outside the clock domain
  logic dwa_meta, dwa_sync;

  always_ff @(posedge clk) begin
    dwa_meta <= dwa;
    dwa_sync <= dwa_meta;
  end

  // modulator
  logic signed [2:0] y;

  mash11 modulator (
    .clk   (clk),
    .rst_n (rst_n),
    .x     (word_q[11:0]),
    .y     (y)
  );

  // The upper code waits for the modulator, so that a level always pairs the upper code and the
  // fraction of the same word. This chain has no reset because it carries the word's own level
  // to T while rst_n is low.
  logic [5:0] upper [UpperDelay];

  always_ff @(posedge clk) begin
    upper[0] <= word_q[17:12];
    for (int stage = 1; stage < UpperDelay; stage++)
      upper[stage] <= upper[stage-1];
  end

  // level, held to 0..64
  logic signed [7:0] dithered;
  logic [6:0] level;

  assign dithered = $signed({2'b00, upper[UpperDelay-2]}) + 8'(y);

  always_ff @(posedge clk) begin
    if (!rst_n)
      level <= {1'b0, upper[UpperDelay-2]};
    else if (dithered < 0)
      level <= '0;
    else if (dithered > 8'(Units))
      level <= 7'(Units);
    else
      level <= dithered[6:0];
  end

  // Selection: units first to end-1, or with wrap set the units outside end to first-1. The
  // pointer is the first unit of the next selection, and stays at 0 while dwa_sync is low, so
  // the selection is then the thermometer code and the first selection after dwa rises starts
  // at unit 0.
  logic [5:0] pointer, first, end_unit;
  logic       wrap;
  logic [6:0] next_pointer;

  assign next_pointer = {1'b0, pointer} + level;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      pointer  <= '0;
      first    <= '0;
      end_unit <= upper[UpperDelay-1];
      wrap     <= 1'b0;
    end else begin
      pointer  <= dwa_sync ? next_pointer[5:0] : '0;
      first    <= pointer;
      end_unit <= next_pointer[5:0];
      wrap     <= next_pointer[6];
    end
  end

  // Output decode and register. Bit i is (i >= first) xor (i >= end_unit), inverted on a wrap,
  // which also gives all 64 units for level 64, where end_unit equals first.
  always_ff @(posedge clk)
    for (int bit_index = 0; bit_index < Units; bit_index++)
      t[bit_index] <= (7'(bit_index) >= {1'b0, first}) ^ (7'(bit_index) >= {1'b0, end_unit})
                    ^ wrap;

endmodule
