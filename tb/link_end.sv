// One end of the logic bench: clocks, a logic instance and the word
// conversion between its txd/rxd bytes and the model's 16-bit words.
`timescale 1ps / 1ps
module link_end #(
  parameter int LEADER    = 1,
  parameter int TX_OFFSET = 0,
  parameter int RX_OFFSET = 100
) (
  input  logic       sb_toggle_i,
  input  logic [2:0] sb_phase_i,
  input  logic       sb_pass_i,
  output logic       sb_toggle_o,
  output logic [2:0] sb_phase_o,
  output logic       sb_pass_o
);

  // half a 1.5 GHz period
  localparam int HALF = 333;

  // driven from Python
  logic        rst_n = 1'b0;
  logic        leader = LEADER != 0;
  logic        rx_run = 1'b1;
  logic [15:0] rx_word_in = '0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;

  // seen by Python
  logic [15:0] own_word = '0;
  logic        ck_tx1g5 = 1'b0, ck_tx750 = 1'b0, ck_rx1g5 = 1'b0, ck_rx750 = 1'b0;

  logic [1:0]  tx_count = '0, rx_count = '0;
  logic [15:0] tx_bytes = '0;
  logic [7:0]  rx_high = '0;
  logic [7:0]  rxd = '0;

  wire [7:0]  txd;
  wire        tx_idle, rep_en, pready, pslverr;
  wire [4:0]  rep_str;
  wire [1:0]  rep_slew;
  wire [5:0]  trim0, trim1;
  wire [6:0]  dsk;
  wire [31:0] prdata;

  // Transmit clocks: both word clocks rise with a fast clock edge. The
  // serialiser takes txd on the falling fast edge and the model gets one
  // 16-bit word per word cycle.
  initial begin
    #(TX_OFFSET + 1);
    forever begin
      #(HALF);
      tx_count = tx_count + 2'd1;
      ck_tx1g5 = tx_count[0];
      ck_tx750 = tx_count[1] ^ tx_count[0];
      if (!ck_tx1g5) tx_bytes = {txd, tx_bytes[15:8]};
      if (tx_count == 2'd1) own_word = tx_bytes;
    end
  end

  // Receive clocks, stopped low while rx_run is clear. The demultiplexer
  // launches rxd on the rising fast edge, low byte first.
  initial begin
    #(RX_OFFSET + 1);
    forever begin
      #(HALF);
      if (rx_run) rx_count = rx_count + 2'd1;
      else        rx_count = 2'd0;
      ck_rx1g5 = rx_count[0];
      ck_rx750 = rx_count[1] ^ rx_count[0];
      if (rx_count == 2'd1) begin
        rxd     = rx_word_in[7:0];
        rx_high = rx_word_in[15:8];
      end else if (rx_count == 2'd3) begin
        rxd = rx_high;
      end
    end
  end

  niaplex_logic logic_end (
    .rst_n(rst_n), .role_strap(leader),
    .ck_tx1g5(ck_tx1g5), .ck_tx750(ck_tx750), .txd(txd), .tx_idle(tx_idle),
    .rep_en(rep_en), .rep_str(rep_str), .rep_slew(rep_slew),
    .ck_rx1g5(ck_rx1g5), .ck_rx750(ck_rx750), .rxd(rxd),
    .trim0(trim0), .trim1(trim1), .dsk(dsk),
    .sb_toggle_o(sb_toggle_o), .sb_phase_o(sb_phase_o), .sb_pass_o(sb_pass_o),
    .sb_toggle_i(sb_toggle_i), .sb_phase_i(sb_phase_i), .sb_pass_i(sb_pass_i),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr)
  );

  // every output of the logic, for the unknown-value check and the codes
  wire [74:0] outputs = {txd, tx_idle, rep_en, rep_str, rep_slew, trim0, trim1, dsk,
                         sb_toggle_o, sb_phase_o, sb_pass_o, prdata, pready, pslverr};

  // sequencer state and results for the trace, read once a word
  wire [65:0] probe = {logic_end.sequencer.state_code, logic_end.sequencer.phase,
                       logic_end.sequencer.fail_cause, logic_end.sequencer.slew_flag,
                       logic_end.sequencer.echo_lag, logic_end.sequencer.result,
                       logic_end.sequencer.result_pass, logic_end.sequencer.step,
                       logic_end.sequencer.sweep, logic_end.sequencer.result_tag,
                       logic_end.sequencer.result_a, logic_end.sequencer.result_c,
                       logic_end.sequencer.result_b};

endmodule
