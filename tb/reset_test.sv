// Reset test: every output of niaplex_logic must be known once reset is released
`timescale 1ps / 1ps
module reset_test;

  localparam int HALF = 333;

  logic rst_n = 1'b0;
  logic ck_tx1g5 = 1'b0, ck_tx750 = 1'b0, ck_rx1g5 = 1'b0, ck_rx750 = 1'b0;
  logic [1:0] tx_count = '0, rx_count = '0;
  logic [7:0] rxd = '0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0] paddr = '0;
  logic [31:0] pwdata = '0;

  wire [7:0] txd;
  wire tx_idle, rep_en, sb_toggle_o, sb_pass_o, pready, pslverr;
  wire [4:0] rep_str;
  wire [1:0] rep_slew;
  wire [5:0] trim0, trim1;
  wire [6:0] dsk;
  wire [2:0] sb_phase_o;
  wire [31:0] prdata;

  // both word clocks rise with a fast clock edge
  always #(HALF) begin
    tx_count = tx_count + 2'd1;
    ck_tx1g5 = tx_count[0];
    ck_tx750 = tx_count[1] ^ tx_count[0];
  end

  initial #(HALF / 3) forever #(HALF) begin
    rx_count = rx_count + 2'd1;
    ck_rx1g5 = rx_count[0];
    ck_rx750 = rx_count[1] ^ rx_count[0];
  end

  niaplex_logic dut (
    .rst_n(rst_n), .role_strap(1'b1),
    .ck_tx1g5(ck_tx1g5), .ck_tx750(ck_tx750), .txd(txd), .tx_idle(tx_idle),
    .rep_en(rep_en), .rep_str(rep_str), .rep_slew(rep_slew),
    .ck_rx1g5(ck_rx1g5), .ck_rx750(ck_rx750), .rxd(rxd),
    .trim0(trim0), .trim1(trim1), .dsk(dsk),
    .sb_toggle_o(sb_toggle_o), .sb_phase_o(sb_phase_o), .sb_pass_o(sb_pass_o),
    .sb_toggle_i(1'b0), .sb_phase_i(3'd0), .sb_pass_i(1'b0),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr)
  );

  wire [74:0] outputs = {txd, tx_idle, rep_en, rep_str, rep_slew, trim0, trim1, dsk,
                         sb_toggle_o, sb_phase_o, sb_pass_o, prdata, pready, pslverr};
  logic [74:0] unknown = '0;
  int samples = 0;

  // rxd toggles so the receive path carries data
  always @(posedge ck_rx1g5) rxd <= rxd + 8'd37;

  // read every register on the APB port
  task automatic apb_read(input logic [7:0] address);
    @(posedge ck_rx750);
    psel  <= 1'b1;
    paddr <= address;
    @(posedge ck_rx750);
    penable <= 1'b1;
    @(posedge ck_rx750);
    psel    <= 1'b0;
    penable <= 1'b0;
  endtask

  always @(negedge ck_tx750) begin
    if (rst_n) begin
      samples = samples + 1;
      for (int i = 0; i < 75; i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    end
  end

  int count;
  initial begin
    repeat (10) @(posedge ck_tx750);
    rst_n = 1'b1;
    repeat (50) @(posedge ck_tx750);
    for (int a = 0; a <= 8'h18; a += 4) apb_read(a[7:0]);
    repeat (200) @(posedge ck_tx750);
    count = 0;
    for (int i = 0; i < 75; i++) count += unknown[i];
    $display("samples = %0d", samples);
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule
