// 8:16 gearbox from rxd onto the receive word clock, with a bit slip.
// rxd is captured on the falling edge of ck_rx1g5, half a cycle after
// the demultiplexer launches it, and the last two bytes form a word on
// each rising edge of ck_rx750. The slip picks a 16-bit window out of
// the last 32 bits, so slip 0 passes the last two bytes unchanged.
module rx_gearbox (
  input  logic        ck_fast,
  input  logic        rst_fast_n,
  input  logic        ck_word,
  input  logic        rst_word_n,
  input  logic [7:0]  rxd,
  input  logic [3:0]  slip,
  output logic [15:0] word
);

  logic [15:0] bytes;
  logic [15:0] word_last;
  logic [15:0] joined;

  always_ff @(negedge ck_fast or negedge rst_fast_n) begin
    if (!rst_fast_n) bytes <= '0;
    else             bytes <= {rxd, bytes[15:8]};
  end

  assign joined = 16'({bytes, word_last} >> slip);

  always_ff @(posedge ck_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      word_last <= '0;
      word      <= '0;
    end else begin
      word_last <= bytes;
      word      <= joined;
    end
  end

endmodule
