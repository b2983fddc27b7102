// Register block behind a plain APB port on the receive word clock.
// Reads and writes complete in the access phase with no wait state, and
// an address outside the map returns pslverr. The role bit takes the
// strap value in the first cycle after reset, and ready tells the
// sequencer that the control bits hold it.
module regs #(
  parameter logic [3:0] LAG_BASE = 4'd8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        role_strap,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // control, to the transmit word clock
  output logic        ready,
  output logic        start,
  output logic        role,
  output logic [1:0]  pattern,
  output logic [3:0]  lag_base,
  output logic [3:0]  slip,
  output logic [4:0]  override_enable,
  output logic [25:0] override_codes,
  output logic [23:0] timeouts,

  // status, from the transmit word clock
  input  logic [20:0] status,
  input  logic [25:0] codes,
  input  logic [15:0] errcount
);

  localparam logic [7:0] CTRL      = 8'h00;
  localparam logic [7:0] STATUS    = 8'h04;
  localparam logic [7:0] CODES     = 8'h08;
  localparam logic [7:0] OVERRIDE  = 8'h0c;
  localparam logic [7:0] ERRCOUNT  = 8'h10;
  localparam logic [7:0] TIMEOUTS  = 8'h14;

  logic strap_loaded;
  logic write, known;
  logic unused_pwdata;

  assign unused_pwdata = pwdata[31];

  assign ready  = strap_loaded;
  assign write  = psel && penable && pwrite;
  assign pready = 1'b1;
  assign known  = (paddr == CTRL) || (paddr == STATUS) || (paddr == CODES) ||
                  (paddr == OVERRIDE) || (paddr == ERRCOUNT) || (paddr == TIMEOUTS);
  assign pslverr = psel && penable && !known;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      strap_loaded    <= 1'b0;
      start           <= 1'b0;
      role            <= 1'b0;
      pattern         <= '0;
      lag_base        <= LAG_BASE;
      slip            <= '0;
      override_enable <= '0;
      override_codes  <= '0;
      timeouts        <= {8'd32, 8'd128, 8'd32};
    end else begin
      if (!strap_loaded) begin
        strap_loaded <= 1'b1;
        role         <= role_strap;
      end
      if (write) begin
        case (paddr)
          CTRL: begin
            start    <= pwdata[0];
            role     <= pwdata[1];
            pattern  <= pwdata[3:2];
            lag_base <= pwdata[7:4];
            slip     <= pwdata[11:8];
          end
          CODES:    override_codes  <= {pwdata[30:24], pwdata[22:21], pwdata[20:16], pwdata[13:8], pwdata[5:0]};
          OVERRIDE: override_enable <= pwdata[4:0];
          TIMEOUTS: timeouts        <= pwdata[23:0];
          default: ;
        endcase
      end
    end
  end

  // codes are {dsk, rep_slew, rep_str, trim1, trim0}
  logic [31:0] codes_read;
  assign codes_read = {1'b0, codes[25:19], 1'b0, codes[18:17], codes[16:12],
                       2'd0, codes[11:6], 2'd0, codes[5:0]};

  always_comb begin
    prdata = '0;
    if (psel) begin
      case (paddr)
        CTRL:     prdata = {20'd0, slip, lag_base, pattern, role, start};
        STATUS:   prdata = {11'd0, status};
        CODES:    prdata = codes_read;
        OVERRIDE: prdata = {27'd0, override_enable};
        ERRCOUNT: prdata = {16'd0, errcount};
        TIMEOUTS: prdata = {8'd0, timeouts};
        default:  prdata = '0;
      endcase
    end
  end

endmodule
