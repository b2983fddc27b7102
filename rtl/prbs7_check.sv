// Self-synchronising PRBS-7 checker. Each bit is predicted from the
// received bits seven and six places before it, so a wrong decision
// shows up as up to three errors and the checker needs no lock step.
// Errors and ones are counted a word at a time and summed while
// accumulate is set; start loads the sums with the present word.
// skip_head leaves the first seven bits of the word out of the error
// count, for a word whose predecessor came from another code.
module prbs7_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,
  input  logic        valid,
  input  logic        start,
  input  logic        accumulate,
  input  logic        skip_head,
  output logic [4:0]  word_errors,
  output logic [4:0]  word_ones,
  output logic [10:0] errors,
  output logic [10:0] ones
);

  logic [6:0]  history;
  logic [22:0] bits;
  logic [15:0] mismatch;

  always_comb begin
    bits     = {word, history};
    mismatch = '0;
    for (int k = 0; k < 16; k++) mismatch[k] = (bits[k + 7] ^ bits[k + 1] ^ bits[k]) & !(skip_head && k < 7);
  end

  bit_count16 u_count_errors (.bits(mismatch), .count(word_errors));
  bit_count16 u_count_ones   (.bits(word),     .count(word_ones));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      errors  <= '0;
      ones    <= '0;
    end else begin
      if (valid) history <= word[15:9];
      if (start) begin
        errors <= valid ? {6'd0, word_errors} : '0;
        ones   <= valid ? {6'd0, word_ones} : '0;
      end else if (valid && accumulate) begin
        errors <= (errors > 11'd2000) ? errors : errors + {6'd0, word_errors};
        ones   <= ones + {6'd0, word_ones};
      end
    end
  end

endmodule
