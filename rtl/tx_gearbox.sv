// 16:8 gearbox from the transmit word clock onto txd. The word clock
// toggles a flag with every new word, and the 1.5 GHz side sends the low
// byte in the first fast cycle that sees the flag change and the high
// byte in the next one, so the byte order does not depend on which fast
// edge the divider started on. txd[0] leaves first.
module tx_gearbox (
  input  logic        ck_word,
  input  logic        rst_word_n,
  input  logic        ck_fast,
  input  logic        rst_fast_n,
  input  logic [15:0] word,
  output logic [7:0]  txd
);

  logic [15:0] word_held;
  logic        word_flag;
  logic        flag_seen;

  always_ff @(posedge ck_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      word_held <= '0;
      word_flag <= 1'b0;
    end else begin
      word_held <= word;
      word_flag <= ~word_flag;
    end
  end

  // txd launched on the rising edge, taken by the serialiser on the falling one
  always_ff @(posedge ck_fast or negedge rst_fast_n) begin
    if (!rst_fast_n) begin
      flag_seen <= 1'b0;
      txd       <= '0;
    end else begin
      flag_seen <= word_flag;
      txd       <= (word_flag != flag_seen) ? word_held[7:0] : word_held[15:8];
    end
  end

endmodule
