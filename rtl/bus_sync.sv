// Carries a slowly changing bus between the word clocks. The source
// captures the bus and toggles a request, the destination loads the
// held copy once the request is through its synchroniser and toggles
// the acknowledge back, so the copy is never sampled while it moves.
// A new value crosses in about six cycles of the slower clock.
module bus_sync #(
  parameter int WIDTH = 8
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic [WIDTH-1:0] src_data,
  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] dst_data,
  output logic             dst_valid
);

  logic [WIDTH-1:0] hold;
  logic             request;
  logic             acknowledge;
  logic             request_sync;
  logic             acknowledge_sync;

  // source side
  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) begin
      hold    <= '0;
      request <= 1'b0;
    end else if (request == acknowledge_sync) begin
      hold    <= src_data;
      request <= ~request;
    end
  end

  sync2 request_synchroniser (
    .clk(dst_clk), .rst_n(dst_rst_n), .d(request), .q(request_sync)
  );

  // destination side
  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      dst_data    <= '0;
      dst_valid   <= 1'b0;
      acknowledge <= 1'b0;
    end else if (request_sync != acknowledge) begin
      dst_data    <= hold;
      dst_valid   <= 1'b1;
      acknowledge <= ~acknowledge;
    end
  end

  sync2 acknowledge_synchroniser (
    .clk(src_clk), .rst_n(src_rst_n), .d(acknowledge), .q(acknowledge_sync)
  );

endmodule
