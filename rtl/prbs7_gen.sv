// PRBS-7 (x^7 + x^6 + 1), sixteen bits a word, bit 0 first
module prbs7_gen (
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] word
);

  logic [6:0]  state;
  logic [22:0] bits;

  // bits[6:0] are the last seven sent, bits[6] the newest
  always_comb begin
    bits      = '0;
    bits[6:0] = state;
    for (int k = 0; k < 16; k++) bits[k + 7] = bits[k] ^ bits[k + 1];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= 7'h7f;
      word  <= '0;
    end else begin
      state <= bits[22:16];
      word  <= bits[22:7];
    end
  end

endmodule
