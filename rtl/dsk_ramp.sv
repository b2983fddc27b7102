// Moves the deskew code toward its target by one code a word cycle, so
// the deskew line never makes a runt clock edge.
module dsk_ramp (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [6:0] target,
  output logic [6:0] dsk
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)              dsk <= '0;
    else if (dsk < target)   dsk <= dsk + 7'd1;
    else if (dsk > target)   dsk <= dsk - 7'd1;
  end

endmodule
