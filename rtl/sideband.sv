// One direction out and one in of the sideband between the dies. A
// message is a toggle with a 3-bit phase number and a pass bit. The
// number and pass bit are set three word cycles before the toggle and
// held for at least three after it, so the far end, whose word clock is
// mesochronous to ours, reads them settled when its synchronised toggle
// moves. A send made while the previous message is still going out
// waits, and a later send replaces a waiting one.
module sideband (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       send,
  input  logic [2:0] send_phase,
  input  logic       send_pass,

  output logic       sb_toggle_o,
  output logic [2:0] sb_phase_o,
  output logic       sb_pass_o,

  input  logic       sb_toggle_i,
  input  logic [2:0] sb_phase_i,
  input  logic       sb_pass_i,

  output logic       received,
  output logic [2:0] received_phase,
  output logic       received_pass
);

  localparam logic [2:0] SETUP = 3'd3;
  localparam logic [2:0] HOLD  = 3'd3;

  typedef enum logic [1:0] {IDLE, SETTING, HOLDING} send_state_t;

  send_state_t send_state;
  logic [2:0]  count;
  logic        waiting;
  logic [2:0]  waiting_phase;
  logic        waiting_pass;

  // outgoing message
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      send_state    <= IDLE;
      count         <= '0;
      waiting       <= 1'b0;
      waiting_phase <= '0;
      waiting_pass  <= 1'b0;
      sb_toggle_o   <= 1'b0;
      sb_phase_o    <= '0;
      sb_pass_o     <= 1'b0;
    end else begin
      if (send) begin
        waiting       <= 1'b1;
        waiting_phase <= send_phase;
        waiting_pass  <= send_pass;
      end

      case (send_state)
        IDLE: begin
          if (waiting) begin
            sb_phase_o <= waiting_phase;
            sb_pass_o  <= waiting_pass;
            if (!send) waiting <= 1'b0;
            count      <= SETUP;
            send_state <= SETTING;
          end
        end
        SETTING: begin
          if (count == 3'd1) begin
            sb_toggle_o <= ~sb_toggle_o;
            count       <= HOLD;
            send_state  <= HOLDING;
          end else begin
            count <= count - 3'd1;
          end
        end
        HOLDING: begin
          if (count == 3'd1) send_state <= IDLE;
          else               count <= count - 3'd1;
        end
        default: send_state <= IDLE;
      endcase
    end
  end

  // incoming message
  logic       toggle_sync;
  logic [2:0] phase_sync;
  logic       pass_sync;
  logic       toggle_seen;
  logic [1:0] warmup;

  sync2 #(.WIDTH(5)) receive_synchroniser (
    .clk(clk), .rst_n(rst_n),
    .d({sb_toggle_i, sb_phase_i, sb_pass_i}),
    .q({toggle_sync, phase_sync, pass_sync})
  );

  // After reset the synchroniser first fills with the far end's present
  // level, which is not a new message, so it is taken as seen.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      warmup         <= '0;
      toggle_seen    <= 1'b0;
      received       <= 1'b0;
      received_phase <= '0;
      received_pass  <= 1'b0;
    end else begin
      received    <= 1'b0;
      toggle_seen <= toggle_sync;
      if (warmup != 2'd3) begin
        warmup <= warmup + 2'd1;
      end else if (toggle_sync != toggle_seen) begin
        received       <= 1'b1;
        received_phase <= phase_sync;
        received_pass  <= pass_sync;
      end
    end
  end

endmodule
