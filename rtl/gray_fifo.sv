// Word FIFO from the receive word clock to the transmit word clock, with
// Gray-coded pointers through two-flop synchronisers. The reader takes a
// word whenever one is there, so with mesochronous clocks the fill stays
// at one or two words. When the receive clock stops the FIFO runs empty
// and rvalid stays low.
module gray_fifo #(
  parameter int WIDTH = 16,
  parameter int ADDR  = 3
) (
  input  logic             wclk,
  input  logic             wrst_n,
  input  logic [WIDTH-1:0] wdata,
  input  logic             rclk,
  input  logic             rrst_n,
  output logic [WIDTH-1:0] rdata,
  output logic             rvalid
);

  localparam int DEPTH = 1 << ADDR;

  logic [WIDTH-1:0] memory [DEPTH];
  logic [ADDR:0]    wbin, wgray, rbin, rgray;
  logic [ADDR:0]    wgray_sync, rgray_sync;
  logic [ADDR:0]    wbin_next, rbin_next;
  logic             rempty;
  logic             wfull;

  // write side
  assign wbin_next = wbin + 1'b1;
  assign wfull = (wgray == {~rgray_sync[ADDR:ADDR-1], rgray_sync[ADDR-2:0]});

  always_ff @(posedge wclk or negedge wrst_n) begin
    if (!wrst_n) begin
      wbin  <= '0;
      wgray <= '0;
      for (int i = 0; i < DEPTH; i++) memory[i] <= '0;
    end else if (!wfull) begin
      memory[wbin[ADDR-1:0]] <= wdata;
      wbin  <= wbin_next;
      wgray <= wbin_next ^ (wbin_next >> 1);
    end
  end

  sync2 #(.WIDTH(ADDR + 1)) read_pointer_sync (
    .clk(wclk), .rst_n(wrst_n), .d(rgray), .q(rgray_sync)
  );

  // read side
  assign rbin_next = rbin + 1'b1;
  assign rempty = (rgray == wgray_sync);

  always_ff @(posedge rclk or negedge rrst_n) begin
    if (!rrst_n) begin
      rbin   <= '0;
      rgray  <= '0;
      rdata  <= '0;
      rvalid <= 1'b0;
    end else if (!rempty) begin
      rdata  <= memory[rbin[ADDR-1:0]];
      rvalid <= 1'b1;
      rbin   <= rbin_next;
      rgray  <= rbin_next ^ (rbin_next >> 1);
    end else begin
      rvalid <= 1'b0;
    end
  end

  sync2 #(.WIDTH(ADDR + 1)) write_pointer_sync (
    .clk(rclk), .rst_n(rrst_n), .d(wgray), .q(wgray_sync)
  );

endmodule
