// Second-order 1-1 MASH for a 12-bit fraction, with NTF (1 - z^-1)^2. Each 12-bit accumulator is
// split into two 6-bit halves, the upper half adding one clock after the lower half with the
// registered carry, and the upper input bits are delayed one clock to match. The halves then hold
// the exact state of an unsplit 1-1 MASH. y = c1 + c2 - c2(z^-1) (-1 to +2) is decoded from the
// carry registers three clocks after x is sampled, and the parent registers it.

module mash11 (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [11:0]       x,
  output logic signed [2:0] y
);

  // first accumulator
  logic [5:0] x_high;
  logic [5:0] sum1_low, sum1_high;
  logic       carry1_low, carry1;

  // second accumulator, fed with the first one's sum
  logic [5:0] sum2_low, sum2_high;
  logic       carry2_low, carry2;

  // carry alignment
  logic carry1_delayed, carry2_delayed;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      x_high         <= '0;
      sum1_low       <= '0;
      carry1_low     <= 1'b0;
      sum1_high      <= '0;
      carry1         <= 1'b0;
      sum2_low       <= '0;
      carry2_low     <= 1'b0;
      sum2_high      <= '0;
      carry2         <= 1'b0;
      carry1_delayed <= 1'b0;
      carry2_delayed <= 1'b0;
    end else begin
      {carry1_low, sum1_low}  <= {1'b0, sum1_low} + {1'b0, x[5:0]};
      x_high                  <= x[11:6];
      {carry1, sum1_high}     <= {1'b0, sum1_high} + {1'b0, x_high} + {6'b0, carry1_low};

      {carry2_low, sum2_low}  <= {1'b0, sum2_low} + {1'b0, sum1_low};
      {carry2, sum2_high}     <= {1'b0, sum2_high} + {1'b0, sum1_high} + {6'b0, carry2_low};

      // c1 of a sample is ready one clock before its c2
      carry1_delayed <= carry1;
      carry2_delayed <= carry2;
    end
  end

  assign y = $signed({2'b00, carry1_delayed}) + $signed({2'b00, carry2})
           - $signed({2'b00, carry2_delayed});

endmodule
