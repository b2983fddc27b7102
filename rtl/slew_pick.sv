// Replica slew code where the edge readings turn from too slow to too fast
module slew_pick (
  input  logic signed [15:0] sum0,
  input  logic signed [15:0] sum1,
  input  logic signed [15:0] sum2,
  input  logic signed [15:0] sum3,
  output logic        [1:0]  slew
);

  logic signed [15:0] sums [4];
  logic signed [16:0] pair [3];
  logic        [2:0]  differ, later_nearer;
  logic               low_pick, high_pick, final_pick;
  logic signed [15:0] low_best, high_best;
  logic        [1:0]  nearest;

  assign sums = '{sum0, sum1, sum2, sum3};

  // The first pair of codes whose sums differ in sign, and of the two the
  // one nearer zero, ties to the slower. The sums need not fall steadily past
  // the turn (code 3 can read less fast than code 2), so a code beyond the
  // pair is never compared. Without a turn the sum nearest zero is taken.
  //
  // Where two sums differ in sign, the later one lies nearer zero when their
  // sum keeps the earlier one's sign, and so no magnitude is formed.
  always_comb begin
    for (int code = 0; code < 3; code++) begin
      pair[code]         = 17'(sums[code]) + 17'(sums[code + 1]);
      differ[code]       = sums[code][15] != sums[code + 1][15];
      later_nearer[code] = sums[code][15] ? pair[code][16] : (pair[code] != 17'sd0 && !pair[code][16]);
    end
  end

  // Without a turn every sum has one sign, so the one nearest zero is the
  // least of positive sums or the greatest of negative ones, as a tree in
  // which a tie keeps the lower code.
  function automatic logic nearer(input logic signed [15:0] later, input logic signed [15:0] earlier,
                                  input logic negative);
    return negative ? (later > earlier) : (later < earlier);
  endfunction

  always_comb begin
    low_pick   = nearer(sums[1], sums[0], sums[0][15]);
    high_pick  = nearer(sums[3], sums[2], sums[0][15]);
    low_best   = low_pick ? sums[1] : sums[0];
    high_best  = high_pick ? sums[3] : sums[2];
    final_pick = nearer(high_best, low_best, sums[0][15]);
    nearest    = final_pick ? {1'b1, high_pick} : {1'b0, low_pick};
  end

  always_comb begin
    if (differ[0])      slew = later_nearer[0] ? 2'd1 : 2'd0;
    else if (differ[1]) slew = later_nearer[1] ? 2'd2 : 2'd1;
    else if (differ[2]) slew = later_nearer[2] ? 2'd3 : 2'd2;
    else                slew = nearest;
  end

endmodule
