// Measuring windows for the training sequencer, on the transmit word
// clock behind the receive FIFO. A request waits DEPTH cycles in a delay
// line, which covers the path from a code change to its decisions at the
// FIFO output, and then sums its measure over a number of received
// words. Own bits come from a history of the words we sent, taken
// lag_base words back and then searched over eight bit lags, the group
// of eight that request_lag's top two bits name, or picked at one lag.
// A window that sees no received word for data_timeout cycles ends with
// a time-out instead of a result. Each word's counts are registered in
// the cycle it arrives and summed in the next, and the result comes three
// cycles after the window's last word: one sums it, one registers the
// window's readings, one forms the result from them. No cycle then holds
// more than a few additions at the slow library corner.
module train_meas #(
  parameter int DEPTH = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        flush,

  input  logic [15:0] rx_word,
  input  logic        rx_valid,
  input  logic [15:0] own_word,
  input  logic [3:0]  lag_base,
  input  logic        slip_odd,
  input  logic [7:0]  data_timeout,

  input  logic        request,
  input  logic [2:0]  request_mode,
  input  logic [6:0]  request_words,
  input  logic [6:0]  request_tag,
  input  logic [4:0]  request_lag,

  output logic        result,
  output logic [6:0]  result_tag,
  output logic [10:0] result_a,
  output logic [10:0] result_b,
  output logic [10:0] result_c,
  output logic [4:0]  result_lag,
  output logic        timeout
);

  localparam logic [2:0] MAJORITY = 3'd0;
  localparam logic [2:0] LAGS     = 3'd1;
  localparam logic [2:0] LEVEL    = 3'd2;
  localparam logic [2:0] EDGES    = 3'd3;
  localparam logic [2:0] WINDOW   = 3'd4;
  localparam logic [2:0] TURN     = 3'd5;
  localparam logic [2:0] READ     = 3'd6;

  localparam int REQUEST_BITS = 3 + 7 + 7 + 5;
  localparam int HISTORY = 18;

  // own word history, newest first
  logic [15:0] history [HISTORY];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < HISTORY; i++) history[i] <= '0;
    end else begin
      history[0] <= own_word;
      for (int i = 1; i < HISTORY; i++) history[i] <= history[i - 1];
    end
  end

  // Own bits for the received word: own[47 + j - l] goes with decision j at
  // lag l, from the words lag_base to lag_base + 3 of the history. They are
  // registered a cycle ahead from the history as it will be, whose word 0 is
  // own_word and whose word i is this cycle's word i - 1, so the lag_base
  // select lies before the register and off the measuring paths. A new
  // lag_base takes effect a cycle later.
  logic [15:0] next_history [HISTORY + 1];
  logic [63:0] own;

  always_comb begin
    next_history[0] = own_word;
    for (int i = 1; i <= HISTORY; i++) next_history[i] = history[i - 1];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      own <= '0;
    end else begin
      own <= {next_history[5'(lag_base)], next_history[5'(lag_base) + 5'd1],
              next_history[5'(lag_base) + 5'd2], next_history[5'(lag_base) + 5'd3]};
    end
  end

  // request delay line
  logic [DEPTH-1:0]        line_valid;
  logic [REQUEST_BITS-1:0] line_data [DEPTH];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      line_valid <= '0;
      for (int i = 0; i < DEPTH; i++) line_data[i] <= '0;
    end else if (flush) begin
      line_valid <= '0;
    end else begin
      line_valid <= {line_valid[DEPTH-2:0], request};
      line_data[0] <= {request_mode, request_words, request_tag, request_lag};
      for (int i = 1; i < DEPTH; i++) line_data[i] <= line_data[i - 1];
    end
  end

  // checker on every received word
  logic [4:0]  word_errors, word_ones;
  logic [10:0] unused_errors, unused_ones;
  logic        first_word;

  prbs7_check window_check (
    .clk(clk), .rst_n(rst_n), .word(rx_word), .valid(rx_valid),
    .start(1'b0), .accumulate(1'b0), .skip_head(first_word),
    .word_errors(word_errors), .word_ones(word_ones),
    .errors(unused_errors), .ones(unused_ones)
  );

  // per-word counts
  logic [4:0]  lag_agree [8];
  logic [4:0]  ones_even, ones_odd;
  logic [4:0]  level_agree, level_count;
  logic [4:0]  edge_agree [4];
  logic [4:0]  edge_count [4];
  logic [64:0] aligned;
  logic [4:0]  window_lag;
  logic [15:0] lag_bits_of [8];
  logic [22:0] lag_own;
  logic [15:0] level_mask, level_hits;
  logic [15:0] edge_mask [4];
  logic [15:0] edge_hits [4];

  always_comb begin
    // Lag 8g + i of group g pairs decision j with own[47 + j - i - 8g], which
    // is lag_own[7 + j - i].
    lag_own = 23'({1'b0, own} >> (7'd40 - {2'd0, window_lag[4:3], 3'd0}));
    for (int i = 0; i < 8; i++) begin
      for (int j = 0; j < 16; j++) lag_bits_of[i][j] = ~(rx_word[j] ^ lag_own[7 + j - i]);
    end

    // aligned[16 + j] is the own bit of decision j, aligned[15 + j] the one
    // before; the top bit stands in for the one own bit not sent yet at lag 0
    aligned = {1'b0, own} >> (6'd31 - {1'b0, window_lag});
    for (int j = 0; j < 16; j++) begin
      level_mask[j] = (aligned[15 + j] == aligned[16 + j]) && (aligned[16 + j] == aligned[17 + j]);
      level_hits[j] = level_mask[j] && (rx_word[j] == aligned[16 + j]);
    end

    // Four own rising edges around the lag, from the one into the bit before
    // to the one out of the bit after; a decision agrees when it is a one.
    // Falling edges are left out because the slew code moves mostly the
    // replica's rising edge. Between two codes the rising residual can change
    // sign while the falling one does not, and a count over both then sits
    // near one half.
    for (int k = 0; k < 4; k++) begin
      for (int j = 0; j < 16; j++) begin
        edge_mask[k][j] = !aligned[14 + j + k] && aligned[15 + j + k];
        edge_hits[k][j] = edge_mask[k][j] && rx_word[j];
      end
    end
  end

  bit_count16 u_count_even  (.bits(rx_word & 16'h5555), .count(ones_even));
  bit_count16 u_count_odd   (.bits(rx_word & 16'haaaa), .count(ones_odd));
  bit_count16 u_count_level (.bits(level_mask), .count(level_count));
  bit_count16 u_agree_level (.bits(level_hits), .count(level_agree));

  for (genvar l = 0; l < 8; l++) begin : g_lag
    bit_count16 u_agree (.bits(lag_bits_of[l]), .count(lag_agree[l]));
  end

  for (genvar k = 0; k < 4; k++) begin : g_edge
    bit_count16 u_count (.bits(edge_mask[k]), .count(edge_count[k]));
    bit_count16 u_agree (.bits(edge_hits[k]), .count(edge_agree[k]));
  end

  // window
  logic        active, pending, finishing;
  logic [REQUEST_BITS-1:0] pending_data;
  logic [2:0]  window_mode;
  logic [6:0]  window_words, window_tag;
  logic [7:0]  stall;
  logic [REQUEST_BITS-1:0] next_data;
  logic        next_ready;

  // one word's counts, registered in the cycle it arrives and summed in the next
  logic        count_valid, count_first;
  logic [2:0]  count_mode;
  logic [4:0]  count_a, count_b;
  logic [4:0]  count_lag [8];
  logic [4:0]  count_edge [4];
  logic [4:0]  count_total [4];

  assign next_ready = pending | line_valid[DEPTH-1];
  assign next_data  = pending ? pending_data : line_data[DEPTH-1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active       <= 1'b0;
      pending      <= 1'b0;
      pending_data <= '0;
      finishing    <= 1'b0;
      first_word   <= 1'b0;
      window_mode  <= '0;
      window_words <= '0;
      window_tag   <= '0;
      window_lag   <= '0;
      stall        <= '0;
      timeout      <= 1'b0;
      count_valid  <= 1'b0;
      count_first  <= 1'b0;
      count_mode   <= '0;
      count_a      <= '0;
      count_b      <= '0;
      for (int l = 0; l < 8; l++) count_lag[l] <= '0;
      for (int k = 0; k < 4; k++) begin
        count_edge[k]  <= '0;
        count_total[k] <= '0;
      end
    end else if (flush) begin
      active      <= 1'b0;
      pending     <= 1'b0;
      finishing   <= 1'b0;
      timeout     <= 1'b0;
      count_valid <= 1'b0;
    end else begin
      timeout     <= 1'b0;
      finishing   <= 1'b0;
      count_valid <= 1'b0;

      if (!active) begin
        if (next_ready) begin
          {window_mode, window_words, window_tag, window_lag} <= next_data;
          active     <= 1'b1;
          first_word <= 1'b1;
          stall      <= '0;
          pending <= pending & line_valid[DEPTH-1];
          if (pending && line_valid[DEPTH-1]) pending_data <= line_data[DEPTH-1];
        end
      end else begin
        if (line_valid[DEPTH-1]) begin
          pending      <= 1'b1;
          pending_data <= line_data[DEPTH-1];
        end

        if (rx_valid) begin
          stall       <= '0;
          first_word  <= 1'b0;
          count_valid <= 1'b1;
          count_first <= first_word;
          count_mode  <= window_mode;
          case (window_mode)
            MAJORITY: begin
              count_a <= slip_odd ? ones_odd : ones_even;
              count_b <= slip_odd ? ones_even : ones_odd;
            end
            LEVEL: begin
              count_a <= level_agree;
              count_b <= level_count;
            end
            default: begin
              count_a <= word_errors;
              count_b <= word_ones;
            end
          endcase
          for (int l = 0; l < 8; l++) count_lag[l] <= lag_agree[l];
          for (int k = 0; k < 4; k++) begin
            count_edge[k]  <= edge_agree[k];
            count_total[k] <= edge_count[k];
          end
          if (window_words == 7'd1) begin
            active    <= 1'b0;
            finishing <= 1'b1;
          end
          window_words <= window_words - 7'd1;
        end else if (stall == data_timeout) begin
          timeout <= 1'b1;
          active  <= 1'b0;
          pending <= 1'b0;
        end else begin
          stall <= stall + 8'd1;
        end
      end
    end
  end

  // Sums over the window, one word behind the counts. A window's first word
  // starts its sums afresh, so they hold the last window's until then.
  logic [10:0] sum_a, sum_b;
  logic [8:0]  edge_sum [4];
  logic [8:0]  edge_total [4];
  logic [8:0]  lag_sum [8];
  logic [8:0]  lag_bits;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sum_a    <= '0;
      sum_b    <= '0;
      lag_bits <= '0;
      for (int k = 0; k < 4; k++) begin
        edge_sum[k]   <= '0;
        edge_total[k] <= '0;
      end
      for (int l = 0; l < 8; l++) lag_sum[l] <= '0;
    end else if (count_valid) begin
      lag_bits <= (count_first ? 9'd0 : lag_bits) + 9'd16;
      case (count_mode)
        MAJORITY, LEVEL: begin
          sum_a <= (count_first ? 11'd0 : sum_a) + {6'd0, count_a};
          sum_b <= (count_first ? 11'd0 : sum_b) + {6'd0, count_b};
        end
        WINDOW: begin
          if (count_first) sum_a <= {6'd0, count_a};
          else if (sum_a < 11'd2000) sum_a <= sum_a + {6'd0, count_a};
          sum_b <= (count_first ? 11'd0 : sum_b) + {6'd0, count_b};
        end
        LAGS: begin
          for (int l = 0; l < 8; l++) lag_sum[l] <= (count_first ? 9'd0 : lag_sum[l]) + {4'd0, count_lag[l]};
        end
        EDGES, TURN, READ: begin
          for (int k = 0; k < 4; k++) begin
            edge_sum[k]   <= (count_first ? 9'd0 : edge_sum[k]) + {4'd0, count_edge[k]};
            edge_total[k] <= (count_first ? 9'd0 : edge_total[k]) + {4'd0, count_total[k]};
          end
        end
        default: ;
      endcase
    end
  end

  // The window's mode, tag and lag, kept when its last word is summed: the
  // next window may load its own in that cycle.
  logic        summed;
  logic [2:0]  summed_mode;
  logic [6:0]  summed_tag;
  logic [4:0]  summed_lag;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      summed      <= 1'b0;
      summed_mode <= '0;
      summed_tag  <= '0;
      summed_lag  <= '0;
    end else begin
      summed <= finishing;
      if (finishing) begin
        summed_mode <= window_mode;
        summed_tag  <= window_tag;
        summed_lag  <= window_lag;
      end
    end
  end

  // Best lag of the group: the most agreement; ties keep the lower lag.
  // Only agreement counts, because the echo adds to the own level at the
  // slicer. When the sample sits on an own edge and a decision sticks where
  // the two bits differ, the PRBS-7 recursion makes the XOR of those bits
  // another bit of the pattern, and that lag shows a strong disagreement
  // that is no echo. The sequencer keeps the best of the four groups.
  logic [8:0] best_score;
  logic [2:0] best_index;
  logic [8:0] tree_score [15];
  logic [2:0] tree_index [15];

  always_comb begin
    for (int l = 0; l < 8; l++) begin
      tree_score[7 + l] = lag_sum[l];
      tree_index[7 + l] = 3'(l);
    end
    for (int node = 6; node >= 0; node--) begin
      if (tree_score[2 * node + 2] > tree_score[2 * node + 1]) begin
        tree_score[node] = tree_score[2 * node + 2];
        tree_index[node] = tree_index[2 * node + 2];
      end else begin
        tree_score[node] = tree_score[2 * node + 1];
        tree_index[node] = tree_index[2 * node + 1];
      end
    end
    best_score = tree_score[0];
    best_index = tree_index[0];
  end

  // Slew readings, each edge as 2 agree - count, so a residual that follows
  // the own rising edge reads above zero. An EDGES window (at slew 0) is
  // kept. A TURN window (at slew 3) marks the edges where the two read at
  // least half their edges apart, which lie on the edge term rather than in
  // the settled residual's tail. It reports both windows summed over the
  // marked edges, and a READ window (another code) its own sum over them.
  //
  // Once the last word is summed: each edge's reading, its distance from
  // the kept reading and the two windows' edge count, with the window's
  // other sums. The next window's first word reaches the sums a cycle after
  // these copies at the earliest.
  logic signed [10:0] base_reading [4];
  logic        [8:0]  base_total [4];
  logic        [3:0]  marked;

  logic               held;
  logic        [2:0]  held_mode;
  logic        [6:0]  held_tag;
  logic        [4:0]  held_lag;
  logic        [10:0] held_a, held_b;
  logic        [8:0]  held_bits;
  logic signed [10:0] held_reading [4];
  logic        [8:0]  held_total [4];
  logic signed [11:0] held_apart [4];
  logic        [9:0]  held_both [4];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held      <= 1'b0;
      held_mode <= '0;
      held_tag  <= '0;
      held_lag  <= '0;
      held_a    <= '0;
      held_b    <= '0;
      held_bits <= '0;
      for (int k = 0; k < 4; k++) begin
        held_reading[k] <= '0;
        held_total[k]   <= '0;
        held_apart[k]   <= '0;
        held_both[k]    <= '0;
      end
    end else begin
      held <= summed;
      if (summed) begin
        held_mode <= summed_mode;
        held_tag  <= summed_tag;
        held_lag  <= summed_lag;
        held_bits <= lag_bits;
        if (summed_mode == LAGS) begin
          held_a   <= {2'd0, best_score};
          held_lag <= {summed_lag[4:3], best_index};
        end else begin
          held_a <= sum_a;
        end
        held_b <= sum_b;
        for (int k = 0; k < 4; k++) begin
          held_reading[k] <= $signed({1'b0, edge_sum[k], 1'b0}) - $signed({2'b0, edge_total[k]});
          held_apart[k]   <= 12'(base_reading[k])
                             - 12'($signed({1'b0, edge_sum[k], 1'b0}) - $signed({2'b0, edge_total[k]}));
          held_total[k]   <= edge_total[k];
          held_both[k]    <= {1'b0, base_total[k]} + {1'b0, edge_total[k]};
        end
      end
    end
  end

  // Second cycle: the marked edges and the sums over them, as trees.
  logic        [3:0]  turn_edges;
  logic signed [10:0] base_part [4], turn_part [4], read_part [4];
  logic        [10:0] count_part [4];
  logic signed [10:0] base_sum, turn_sum, read_sum;
  logic        [10:0] turn_count;

  always_comb begin
    for (int k = 0; k < 4; k++) begin
      turn_edges[k] = !held_apart[k][11] && ({held_apart[k][10:0], 1'b0} >= {2'b0, held_both[k]});
      base_part[k]  = turn_edges[k] ? base_reading[k] : 11'sd0;
      turn_part[k]  = turn_edges[k] ? held_reading[k] : 11'sd0;
      count_part[k] = turn_edges[k] ? {1'b0, held_both[k]} : 11'd0;
      read_part[k]  = marked[k] ? held_reading[k] : 11'sd0;
    end
    base_sum   = (base_part[0] + base_part[1]) + (base_part[2] + base_part[3]);
    turn_sum   = (turn_part[0] + turn_part[1]) + (turn_part[2] + turn_part[3]);
    turn_count = (count_part[0] + count_part[1]) + (count_part[2] + count_part[3]);
    read_sum   = (read_part[0] + read_part[1]) + (read_part[2] + read_part[3]);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      result     <= 1'b0;
      result_tag <= '0;
      result_a   <= '0;
      result_b   <= '0;
      result_c   <= '0;
      result_lag <= '0;
      marked     <= '0;
      for (int k = 0; k < 4; k++) begin
        base_reading[k] <= '0;
        base_total[k]   <= '0;
      end
    end else begin
      result <= held;
      if (held) begin
        result_tag <= held_tag;
        result_lag <= held_lag;
        result_c   <= '0;
        if (held_mode == LAGS) begin
          result_a <= held_a;
          result_c <= {2'd0, held_bits};
        end else if (held_mode == EDGES) begin
          for (int k = 0; k < 4; k++) begin
            base_reading[k] <= held_reading[k];
            base_total[k]   <= held_total[k];
          end
        end else if (held_mode == TURN) begin
          marked   <= turn_edges;
          result_a <= base_sum;
          result_b <= turn_sum;
          result_c <= turn_count;
        end else if (held_mode == READ) begin
          result_a <= read_sum;
        end else begin
          result_a <= held_a;
          result_b <= held_b;
        end
      end
    end
  end

endmodule
