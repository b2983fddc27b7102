// Replica slew code where the edge readings turn from too slow to too fast
module slew_pick (
  input  logic signed [15:0] sum0,
  input  logic signed [15:0] sum1,
  input  logic signed [15:0] sum2,
  input  logic signed [15:0] sum3,
  output logic        [1:0]  slew
);

  logic signed [15:0] sums [4];
  logic        [15:0] size [4];
  logic               turned;

  assign sums = '{sum0, sum1, sum2, sum3};

  always_comb begin
    for (int code = 0; code < 4; code++) size[code] = sums[code][15] ? 16'(-sums[code]) : sums[code];
  end

  // The first pair of codes whose sums differ in sign, and of the two the
  // one nearer zero, ties to the slower. The sums need not fall steadily past
  // the turn (code 3 can read less fast than code 2), so a code beyond the
  // pair is never compared. Without a turn the sum nearest zero is taken.
  always_comb begin
    slew   = '0;
    turned = 1'b0;
    for (int code = 0; code < 3; code++) begin
      if (!turned && sums[code][15] != sums[code + 1][15]) begin
        turned = 1'b1;
        slew   = (size[code + 1] < size[code]) ? 2'(code + 1) : 2'(code);
      end
    end
    if (!turned) begin
      for (int code = 1; code < 4; code++) begin
        if (size[code] < size[slew]) slew = 2'(code);
      end
    end
  end

endmodule
