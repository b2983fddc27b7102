// Training logic of one Niaplex slice. The sequencer, its measurements
// and the codes run on the transmit word clock, which never stops; the
// received words reach it through a Gray FIFO from the receive word
// clock, which stops whenever the deskew line loses the forwarded clock.
// The registers sit on the receive word clock with the APB port, and
// buses cross both ways through bus_sync.
module niaplex_logic #(
  parameter int         DEPTH    = 8,
  parameter logic [3:0] LAG_BASE = 4'd8
) (
  input  logic        rst_n,
  input  logic        role_strap,

  // transmit side of the slice
  input  logic        ck_tx1g5,
  input  logic        ck_tx750,
  output logic [7:0]  txd,
  output logic        tx_idle,
  output logic        rep_en,
  output logic [4:0]  rep_str,
  output logic [1:0]  rep_slew,

  // receive side of the slice
  input  logic        ck_rx1g5,
  input  logic        ck_rx750,
  input  logic [7:0]  rxd,
  output logic [5:0]  trim0,
  output logic [5:0]  trim1,
  output logic [6:0]  dsk,

  // sideband to the far die
  output logic        sb_toggle_o,
  output logic [2:0]  sb_phase_o,
  output logic        sb_pass_o,
  input  logic        sb_toggle_i,
  input  logic [2:0]  sb_phase_i,
  input  logic        sb_pass_i,

  // APB, clocked by ck_rx750
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr
);

  // resets
  logic rst_tx_n, rst_txf_n, rst_rx_n, rst_rxf_n;

  reset_sync tx_reset      (.clk(ck_tx750), .rst_in_n(rst_n), .rst_out_n(rst_tx_n));
  reset_sync tx_fast_reset (.clk(ck_tx1g5), .rst_in_n(rst_n), .rst_out_n(rst_txf_n));
  reset_sync rx_reset      (.clk(ck_rx750), .rst_in_n(rst_n), .rst_out_n(rst_rx_n));
  reset_sync rx_fast_reset (.clk(ck_rx1g5), .rst_in_n(rst_n), .rst_out_n(rst_rxf_n));

  //--------------------------------------------------------------------
  // receive word clock
  //--------------------------------------------------------------------
  logic [15:0] rx_word;
  logic        reg_ready, reg_start, reg_role;
  logic [1:0]  reg_pattern;
  logic [3:0]  reg_lag_base, reg_slip;
  logic [4:0]  reg_override_enable;
  logic [25:0] reg_override_codes;
  logic [23:0] reg_timeouts;
  logic [19:0] rx_status;
  logic [25:0] rx_codes;
  logic [15:0] rx_errcount;
  logic        rx_status_valid;

  rx_gearbox receive_gearbox (
    .ck_fast(ck_rx1g5), .rst_fast_n(rst_rxf_n),
    .ck_word(ck_rx750), .rst_word_n(rst_rx_n),
    .rxd(rxd), .slip(reg_slip), .word(rx_word)
  );

  regs #(.LAG_BASE(LAG_BASE)) registers (
    .clk(ck_rx750), .rst_n(rst_rx_n), .role_strap(role_strap),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
    .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .ready(reg_ready), .start(reg_start), .role(reg_role), .pattern(reg_pattern),
    .lag_base(reg_lag_base), .slip(reg_slip),
    .override_enable(reg_override_enable), .override_codes(reg_override_codes),
    .timeouts(reg_timeouts),
    .status({rx_status_valid, rx_status}), .codes(rx_codes), .errcount(rx_errcount)
  );

  //--------------------------------------------------------------------
  // crossings
  //--------------------------------------------------------------------
  logic [15:0] tx_rx_word;
  logic        tx_rx_valid;

  gray_fifo #(.WIDTH(16), .ADDR(3)) word_fifo (
    .wclk(ck_rx750), .wrst_n(rst_rx_n), .wdata(rx_word),
    .rclk(ck_tx750), .rrst_n(rst_tx_n), .rdata(tx_rx_word), .rvalid(tx_rx_valid)
  );

  logic [64:0] control_rx, control_tx;
  logic        control_valid;

  assign control_rx = {reg_ready, reg_start, reg_role, reg_pattern, reg_lag_base, reg_slip[0],
                       reg_override_enable, reg_override_codes, reg_timeouts};

  bus_sync #(.WIDTH(65)) control_sync (
    .src_clk(ck_rx750), .src_rst_n(rst_rx_n), .src_data(control_rx),
    .dst_clk(ck_tx750), .dst_rst_n(rst_tx_n), .dst_data(control_tx), .dst_valid(control_valid)
  );

  logic        ready, start, leader, slip_odd;
  logic [1:0]  pattern;
  logic [3:0]  lag_base;
  logic [4:0]  override_enable;
  logic [25:0] override_codes;
  logic [7:0]  ack_timeout, phase_timeout, data_timeout;

  assign {ready, start, leader, pattern, lag_base, slip_odd, override_enable, override_codes,
          data_timeout, phase_timeout, ack_timeout} = control_tx;

  logic [61:0] status_tx, status_rx;
  logic [19:0] status_word;
  logic [25:0] codes_word;
  logic [15:0] errcount;

  assign status_tx = {status_word, codes_word, errcount};
  assign {rx_status, rx_codes, rx_errcount} = status_rx;

  bus_sync #(.WIDTH(62)) status_sync (
    .src_clk(ck_tx750), .src_rst_n(rst_tx_n), .src_data(status_tx),
    .dst_clk(ck_rx750), .dst_rst_n(rst_rx_n), .dst_data(status_rx), .dst_valid(rx_status_valid)
  );

  //--------------------------------------------------------------------
  // transmit word clock
  //--------------------------------------------------------------------
  logic        send, send_pass, received, received_pass;
  logic [2:0]  send_phase, received_phase;

  sideband link_sideband (
    .clk(ck_tx750), .rst_n(rst_tx_n),
    .send(send), .send_phase(send_phase), .send_pass(send_pass),
    .sb_toggle_o(sb_toggle_o), .sb_phase_o(sb_phase_o), .sb_pass_o(sb_pass_o),
    .sb_toggle_i(sb_toggle_i), .sb_phase_i(sb_phase_i), .sb_pass_i(sb_pass_i),
    .received(received), .received_phase(received_phase), .received_pass(received_pass)
  );

  logic        flush, request, result, timeout;
  logic [2:0]  request_mode;
  logic [6:0]  request_words, request_tag, result_tag;
  logic [4:0]  request_lag, result_lag;
  logic [10:0] result_a, result_b, result_c;
  logic [15:0] own_word;

  train_meas #(.DEPTH(DEPTH)) measure (
    .clk(ck_tx750), .rst_n(rst_tx_n), .flush(flush),
    .rx_word(tx_rx_word), .rx_valid(tx_rx_valid), .own_word(own_word),
    .lag_base(lag_base), .slip_odd(slip_odd), .data_timeout(data_timeout),
    .request(request), .request_mode(request_mode), .request_words(request_words),
    .request_tag(request_tag), .request_lag(request_lag),
    .result(result), .result_tag(result_tag),
    .result_a(result_a), .result_b(result_b), .result_c(result_c),
    .result_lag(result_lag), .timeout(timeout)
  );

  logic [1:0] drive;
  logic       seq_rep_en;
  logic [5:0] seq_trim0, seq_trim1;
  logic [4:0] seq_rep_str;
  logic [1:0] seq_rep_slew;
  logic [6:0] seq_dsk_target, dsk_target;
  logic [3:0] state_code, fail_cause;
  logic [2:0] phase;
  logic       locked, failed, slew_flag;
  logic [4:0] echo_lag;

  train_seq #(.DEPTH(DEPTH)) sequencer (
    .clk(ck_tx750), .rst_n(rst_tx_n),
    .enabled(control_valid && ready), .leader(leader), .start(start), .pattern(pattern),
    .ack_timeout(ack_timeout), .phase_timeout(phase_timeout),
    .send(send), .send_phase(send_phase), .send_pass(send_pass),
    .received(received), .received_phase(received_phase), .received_pass(received_pass),
    .flush(flush), .request(request), .request_mode(request_mode),
    .request_words(request_words), .request_tag(request_tag), .request_lag(request_lag),
    .result(result), .result_tag(result_tag),
    .result_a(result_a), .result_b(result_b), .result_c(result_c),
    .result_lag(result_lag), .timeout(timeout),
    .dsk(dsk), .drive(drive), .rep_en(seq_rep_en),
    .trim0(seq_trim0), .trim1(seq_trim1), .rep_str(seq_rep_str), .rep_slew(seq_rep_slew),
    .dsk_target(seq_dsk_target),
    .state_code(state_code), .phase(phase), .locked(locked), .failed(failed),
    .fail_cause(fail_cause), .slew_flag(slew_flag), .echo_lag(echo_lag)
  );

  // codes, each one overridable
  assign trim0      = override_enable[0] ? override_codes[5:0]   : seq_trim0;
  assign trim1      = override_enable[1] ? override_codes[11:6]  : seq_trim1;
  assign rep_str    = override_enable[2] ? override_codes[16:12] : seq_rep_str;
  assign rep_slew   = override_enable[3] ? override_codes[18:17] : seq_rep_slew;
  assign dsk_target = override_enable[4] ? override_codes[25:19] : seq_dsk_target;

  dsk_ramp deskew_ramp (.clk(ck_tx750), .rst_n(rst_tx_n), .target(dsk_target), .dsk(dsk));

  // own data
  logic [15:0] prbs_word, tx_word;
  logic        idle_word, idle_held;

  prbs7_gen generator (.clk(ck_tx750), .rst_n(rst_tx_n), .word(prbs_word));

  // tx_idle is delayed one word to line up with the data through the gearbox
  always_ff @(posedge ck_tx750 or negedge rst_tx_n) begin
    if (!rst_tx_n) begin
      tx_word   <= '0;
      idle_word <= 1'b1;
      idle_held <= 1'b1;
    end else begin
      tx_word   <= (drive == 2'd2) ? 16'h5555 : prbs_word;
      idle_word <= (drive == 2'd0);
      idle_held <= idle_word;
    end
  end

  assign own_word = tx_word;
  assign tx_idle  = idle_held;

  // The replica follows dq, which carries PRBS while the driver is idle, so it
  // would put its whole swing on the hybrid with no echo to cancel. It runs only
  // while the driver does.
  assign rep_en   = seq_rep_en & ~idle_held;

  tx_gearbox transmit_gearbox (
    .ck_word(ck_tx750), .rst_word_n(rst_tx_n),
    .ck_fast(ck_tx1g5), .rst_fast_n(rst_txf_n),
    .word(tx_word), .txd(txd)
  );

  // mission error count, cleared while training
  logic [4:0]  unused_word_errors, unused_word_ones;
  logic [10:0] check_errors, unused_ones;

  prbs7_check mission_check (
    .clk(ck_tx750), .rst_n(rst_tx_n), .word(tx_rx_word), .valid(tx_rx_valid),
    .start(!locked), .accumulate(locked), .skip_head(1'b0),
    .word_errors(unused_word_errors), .word_ones(unused_word_ones),
    .errors(check_errors), .ones(unused_ones)
  );

  assign errcount    = {5'd0, check_errors};
  assign codes_word  = {dsk, rep_slew, rep_str, trim1, trim0};
  assign status_word = {leader, echo_lag, slew_flag, fail_cause, failed, locked, phase, state_code};

endmodule
