// Training sequencer on the transmit word clock. The leader walks both
// ends through seven phases over the sideband: it sends a request with
// the phase number, the follower sets its driver, holds it for the
// pipeline depth and acknowledges, both ends run their steps, and the
// follower acknowledges again with a pass bit when its steps are done.
// Each step measures through train_meas, and every wait has a time-out
// that ends in FAIL with its cause.
module train_seq #(
  parameter int DEPTH = 8
) (
  input  logic        clk,
  input  logic        rst_n,

  // control
  input  logic        enabled,
  input  logic        leader,
  input  logic        start,
  input  logic [1:0]  pattern,
  input  logic [7:0]  ack_timeout,
  input  logic [7:0]  phase_timeout,

  // sideband
  output logic        send,
  output logic [2:0]  send_phase,
  output logic        send_pass,
  input  logic        received,
  input  logic [2:0]  received_phase,
  input  logic        received_pass,

  // measurements
  output logic        flush,
  output logic        request,
  output logic [2:0]  request_mode,
  output logic [6:0]  request_words,
  output logic [6:0]  request_tag,
  output logic [4:0]  request_lag,
  input  logic        result,
  input  logic [6:0]  result_tag,
  input  logic [10:0] result_a,
  input  logic [10:0] result_b,
  input  logic [10:0] result_c,
  input  logic [4:0]  result_lag,
  input  logic        timeout,

  // slice
  input  logic [6:0]  dsk,
  output logic [1:0]  drive,
  output logic        rep_en,
  output logic [5:0]  trim0,
  output logic [5:0]  trim1,
  output logic [4:0]  rep_str,
  output logic [1:0]  rep_slew,
  output logic [6:0]  dsk_target,

  // status
  output logic [3:0]  state_code,
  output logic [2:0]  phase,
  output logic        locked,
  output logic        failed,
  output logic [3:0]  fail_cause,
  output logic        slew_flag,
  output logic [4:0]  echo_lag
);

  // drive modes
  localparam logic [1:0] SILENT = 2'd0;
  localparam logic [1:0] PRBS   = 2'd1;
  localparam logic [1:0] CLOCK  = 2'd2;

  // measure modes of train_meas
  localparam logic [2:0] MAJORITY = 3'd0;
  localparam logic [2:0] LAGS     = 3'd1;
  localparam logic [2:0] LEVEL    = 3'd2;
  localparam logic [2:0] EDGES    = 3'd3;
  localparam logic [2:0] TURN     = 3'd5;
  localparam logic [2:0] READ     = 3'd6;
  localparam logic [2:0] WINDOW   = 3'd4;

  // fail causes
  localparam logic [3:0] CAUSE_TRIM    = 4'd1;
  localparam logic [3:0] CAUSE_ECHO    = 4'd2;
  localparam logic [3:0] CAUSE_DESKEW  = 4'd3;
  localparam logic [3:0] CAUSE_ACK     = 4'd4;
  localparam logic [3:0] CAUSE_PHASE   = 4'd5;
  localparam logic [3:0] CAUSE_DATA    = 4'd6;
  localparam logic [3:0] CAUSE_CHECK   = 4'd7;
  localparam logic [3:0] CAUSE_PARTNER = 4'd8;

  // window lengths in words
  localparam logic [6:0] TRIM_WORDS  = 7'd8;
  localparam logic [6:0] ECHO_WORDS  = 7'd8;
  localparam logic [6:0] LEVEL_WORDS = 7'd8;
  localparam logic [6:0] EDGE_WORDS  = 7'd8;
  localparam logic [6:0] EYE_WORDS   = 7'd4;
  localparam logic [6:0] CHECK_WORDS = 7'd64;

  // Extra words at each sweep code, so a window still falls inside the
  // code when the true pipeline is up to this many cycles shorter than DEPTH.
  localparam logic [6:0] SLACK = 7'd2;

  localparam logic [4:0] STRENGTH_START = 5'd16;
  localparam logic [1:0] SLEW_DEFAULT   = 2'd1;
  localparam logic [6:0] COARSE_LAST    = 7'd127;

  // The deskew sweep visits every code. A window passes wherever the
  // sample takes a clean copy of some far bit, so the failing gap between
  // two passing runs is only as wide as the spread of the far crossings,
  // one to three codes in the model at tt_25c, and a coarser step can
  // walk over it.
  localparam logic [6:0] COARSE_STEP    = 7'd1;
  localparam logic [6:0] SLEW_LAST      = 7'd64;

  typedef enum logic [3:0] {
    S_IDLE, S_ANNOUNCE, S_RESTART, S_RESTART_WAIT, S_ENTER, S_ACK_WAIT,
    S_HOLD, S_RUN, S_PARTNER_WAIT, S_REQUEST_WAIT, S_LOCK, S_FAIL
  } state_t;

  typedef enum logic [4:0] {
    T_IDLE, T_TRIM, T_TRIM_WAIT, T_ECHO, T_ECHO_DWELL, T_ECHO_WAIT, T_LEVEL, T_LEVEL_WAIT,
    T_SLEW, T_DESKEW,
    T_SWEEP_MOVE, T_SWEEP_DWELL, T_SWEEP_DRAIN, T_CENTRE,
    T_RETURN, T_CHECK, T_CHECK_WAIT, T_DONE, T_FAILED
  } step_t;

  typedef enum logic [1:0] {SW_SLEW, SW_COARSE, SW_TOP, SW_BOTTOM} sweep_t;

  state_t      state;
  step_t       step;
  sweep_t      sweep;
  logic [11:0] timer;
  logic        start_seen;
  logic        role_seen;
  logic [1:0]  restarts;
  logic        partner_done, partner_pass;
  logic        rep_trained;
  logic        again;
  logic [4:0]  strength;
  logic        dither, flip;
  logic        deskewed;
  logic [6:0]  dsk_trained;
  logic [3:0]  step_cause;
  logic [2:0]  bit_index;
  logic [5:0]  code0, code1;
  logic [2:0]  outstanding;
  logic [6:0]  dwell;
  logic [6:0]  sweep_code, sweep_last;

  // deskew run trackers
  logic        prev_fail, in_run, run_from_fail, candidate;
  logic [6:0]  run_a, run_b, run_lo, run_hi;
  logic        edge_first, edge_open, edge_bounded, top_whole;

  // echo search: groups requested and results seen, and the best lag so far.
  // The groups come back in order, and a later one replaces the best only
  // with more agreement, so ties keep the lower lag.
  logic [1:0]  echo_group, echo_seen;
  logic [10:0] echo_score;
  logic        echo_better;
  logic [10:0] echo_best_score;
  assign echo_better     = (echo_seen == 2'd0) || (result_a > echo_score);
  assign echo_best_score = echo_better ? result_a : echo_score;

  // slew sweep: each code's readings summed over the turning edges
  logic signed [15:0] turn_sum [4];
  logic        [15:0] turn_count;

  // phase roles
  logic drives_first, drives_again, measures_first;
  assign drives_first   = leader ? (phase == 3'd2) : (phase == 3'd3);
  assign drives_again   = leader ? (phase == 3'd4) : (phase == 3'd5);
  assign measures_first = leader ? (phase == 3'd3) : (phase == 3'd2);

  // time-outs
  logic ack_expired, phase_expired;
  assign ack_expired   = (timer == {2'd0, ack_timeout, 2'd0});
  assign phase_expired = (timer == {phase_timeout, 4'd0});

  // window verdicts
  function automatic logic eye_pass(input logic [10:0] errors, input logic [10:0] ones,
                                    input logic [6:0] words);
    logic [13:0] bits, fifth;
    bits  = {3'd0, words, 4'd0};
    fifth = 14'd5 * {3'd0, ones};
    return (errors == 11'd0) && (fifth >= 14'd2 * bits) && (fifth <= 14'd3 * bits);
  endfunction

  function automatic logic above_half(input logic [10:0] agree, input logic [10:0] count);
    return {agree, 1'b0} > {1'b0, count};
  endfunction

  // The trip point rises with the trim code, so a majority of zeros
  // means the trim is too high and its trial bit is cleared.
  logic [5:0] trial0, trial1;
  assign trial0 = (result_a > 11'd32) ? code0 : code0 & ~(6'd1 << bit_index);
  assign trial1 = (result_b > 11'd32) ? code1 : code1 & ~(6'd1 << bit_index);

  logic result_pass;
  assign result_pass = eye_pass(result_a, result_b, EYE_WORDS);

  // The pick from the sums is registered, so the sweep's drain waits a
  // cycle more after the last result for it.
  logic [1:0] picked_slew, nearest_slew;
  logic       result_seen;

  slew_pick u_pick (
    .sum0(turn_sum[0]), .sum1(turn_sum[1]), .sum2(turn_sum[2]), .sum3(turn_sum[3]),
    .slew(picked_slew)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      nearest_slew <= SLEW_DEFAULT;
      result_seen  <= 1'b0;
    end else begin
      nearest_slew <= picked_slew;
      result_seen  <= result;
    end
  end

  // A walk starts two codes inside a run of two coarse codes or more, so
  // a noisy code right at the edge can't end it before it starts.
  logic       wide;
  assign wide = (run_b - run_a) >= 7'd4;

  logic [6:0] centre;
  assign centre = 7'(({1'b0, run_lo} + {1'b0, run_hi}) >> 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= S_IDLE;
      step          <= T_IDLE;
      sweep         <= SW_SLEW;
      timer         <= '0;
      start_seen    <= 1'b0;
      role_seen     <= 1'b0;
      restarts      <= '0;
      partner_done  <= 1'b0;
      partner_pass  <= 1'b0;
      rep_trained   <= 1'b0;
      again         <= 1'b0;
      deskewed      <= 1'b0;
      dsk_trained   <= '0;
      step_cause    <= '0;
      bit_index     <= '0;
      code0         <= '0;
      code1         <= '0;
      outstanding   <= '0;
      dwell         <= '0;
      sweep_code    <= '0;
      sweep_last    <= '0;
      prev_fail     <= 1'b0;
      in_run        <= 1'b0;
      run_from_fail <= 1'b0;
      candidate     <= 1'b0;
      run_a         <= '0;
      run_b         <= '0;
      run_lo        <= '0;
      run_hi        <= '0;
      edge_first    <= 1'b0;
      edge_open     <= 1'b0;
      edge_bounded  <= 1'b0;
      top_whole     <= 1'b0;
      for (int code = 0; code < 4; code++) turn_sum[code] <= '0;
      turn_count    <= '0;
      send          <= 1'b0;
      send_phase    <= '0;
      send_pass     <= 1'b0;
      flush         <= 1'b0;
      request       <= 1'b0;
      request_mode  <= '0;
      request_words <= '0;
      request_tag   <= '0;
      request_lag   <= '0;
      drive         <= SILENT;
      rep_en        <= 1'b0;
      trim0         <= '0;
      trim1         <= '0;
      strength      <= STRENGTH_START;
      dither        <= 1'b0;
      flip          <= 1'b0;
      rep_slew      <= SLEW_DEFAULT;
      dsk_target    <= '0;
      phase         <= '0;
      locked        <= 1'b0;
      failed        <= 1'b0;
      fail_cause    <= '0;
      slew_flag     <= 1'b0;
      echo_lag      <= '0;
      echo_group    <= '0;
      echo_seen     <= '0;
      echo_score    <= '0;
    end else begin
      send    <= 1'b0;
      request <= 1'b0;
      flush   <= 1'b0;
      timer   <= (timer == 12'hfff) ? timer : timer + 12'd1;
      flip    <= ~flip;
      start_seen <= start;
      role_seen  <= leader;

      //------------------------------------------------------------------
      // steps
      //------------------------------------------------------------------
      if (result && outstanding != 3'd0) outstanding <= outstanding - 3'd1;
      if (result && (step == T_ECHO || step == T_ECHO_DWELL || step == T_ECHO_WAIT)) begin
        echo_seen <= echo_seen + 2'd1;
        if (echo_better) begin
          echo_score <= result_a;
          echo_lag   <= result_lag;
        end
      end

      case (step)
        T_IDLE, T_DONE, T_FAILED: ;

        // offset trim, both slicers at once
        T_TRIM: begin
          code0 <= code0 | (6'd1 << bit_index);
          code1 <= code1 | (6'd1 << bit_index);
          trim0 <= (code0 | (6'd1 << bit_index)) ^ 6'h20;
          trim1 <= (code1 | (6'd1 << bit_index)) ^ 6'h20;
          request       <= 1'b1;
          request_mode  <= MAJORITY;
          request_words <= TRIM_WORDS;
          step          <= T_TRIM_WAIT;
        end
        T_TRIM_WAIT: begin
          if (result) begin
            code0 <= trial0;
            code1 <= trial1;
            trim0 <= trial0 ^ 6'h20;
            trim1 <= trial1 ^ 6'h20;
            if (bit_index == 3'd0) begin
              // a code at either end means the offset is out of reach
              if (trial0 == 6'd0 || trial1 == 6'd0 || trial0 == 6'h3f || trial1 == 6'h3f) begin
                step       <= T_FAILED;
                step_cause <= CAUSE_TRIM;
              end else begin
                step <= T_DONE;
              end
            end else begin
              bit_index <= bit_index - 3'd1;
              step      <= T_TRIM;
            end
          end
        end

        // Echo lag, replica off: four windows of eight lags each, lags 0 to 31,
        // requested one window and its slack apart as in the sweep, so that
        // their delay lines overlap. Each result updates the best lag so far.
        T_ECHO: begin
          rep_en        <= 1'b0;
          request       <= 1'b1;
          request_mode  <= LAGS;
          request_words <= ECHO_WORDS;
          request_lag   <= {echo_group, 3'd0};
          dwell         <= '0;
          if (echo_group == 2'd3) step <= T_ECHO_WAIT;
          else step <= T_ECHO_DWELL;
        end
        T_ECHO_DWELL: begin
          dwell <= dwell + 7'd1;
          if (dwell == ECHO_WORDS + SLACK - 7'd2) begin
            echo_group <= echo_group + 2'd1;
            step       <= T_ECHO;
          end
        end
        T_ECHO_WAIT: begin
          if (result && echo_seen == 2'd3) begin
            if (12'(3 * echo_best_score) >= {result_c, 1'b0}) begin
              // two thirds of the bits must agree; on an own edge each of the two bits gets about three quarters
              rep_en        <= 1'b1;
              strength      <= '0;
              bit_index     <= 3'd4;
              step          <= T_LEVEL;
            end else begin
              step       <= T_FAILED;
              step_cause <= CAUSE_ECHO;
            end
          end
        end

        // replica strength on bits with no own transition
        T_LEVEL: begin
          strength      <= strength | (5'd1 << bit_index);
          request       <= 1'b1;
          request_mode  <= LEVEL;
          request_words <= LEVEL_WORDS;
          request_lag   <= echo_lag;
          step          <= T_LEVEL_WAIT;
        end
        T_LEVEL_WAIT: begin
          if (result) begin
            // a residual of the echo's own sign means the replica is too weak
            if (!above_half(result_a, result_b))
              strength <= strength & ~(5'd1 << bit_index);
            if (bit_index == 3'd0) begin
              rep_trained <= 1'b1;
              if (again) step <= T_DONE;
              else       step <= T_SLEW;
            end else begin
              bit_index <= bit_index - 3'd1;
              step      <= T_LEVEL;
            end
          end
        end

        // Slew: dsk is swept over a UI and more, and each step is read at
        // slew 0, 3, 1 and 2 in turn. Only edges where codes 0 and 3 read
        // apart are summed, because in the settled residual's tail every code
        // reads too slow. On the edge term the crossing code moves with the
        // phase (between 0 and 1 early on the edge and between 1 and 2 later
        // at tt_25c), so the code whose sum over all of them lies nearest
        // zero is kept rather than the turn at any one phase.
        T_SLEW: begin
          dither     <= 1'b1;
          rep_slew   <= '0;
          for (int code = 0; code < 4; code++) turn_sum[code] <= '0;
          turn_count <= '0;
          sweep      <= SW_SLEW;
          sweep_code <= '0;
          sweep_last <= SLEW_LAST;
          step       <= T_SWEEP_MOVE;
        end

        // deskew: coarse sweep for a whole passing run, then both edges fine
        T_DESKEW: begin
          rep_en     <= rep_trained;
          sweep      <= SW_COARSE;
          sweep_code <= '0;
          sweep_last <= COARSE_LAST;
          prev_fail  <= 1'b0;
          in_run     <= 1'b0;
          candidate  <= 1'b0;
          step       <= T_SWEEP_MOVE;
        end

        // sweep engine
        T_SWEEP_MOVE: begin
          dsk_target <= sweep_code;
          dwell      <= '0;
          if (dsk == sweep_code && dsk_target == sweep_code) begin
            request       <= 1'b1;
            request_mode  <= (sweep != SW_SLEW) ? WINDOW : (rep_slew == 2'd0) ? EDGES :
                             (rep_slew == 2'd3) ? TURN : READ;
            request_words <= (sweep == SW_SLEW) ? EDGE_WORDS : EYE_WORDS;
            request_tag   <= (sweep == SW_SLEW) ? sweep_code | {5'd0, rep_slew} : sweep_code;
            request_lag   <= echo_lag;
            outstanding   <= outstanding + 3'd1 - {2'd0, result};
            step          <= T_SWEEP_DWELL;
          end
        end
        T_SWEEP_DWELL: begin
          // the code is held for the window and the slack, arrival word included
          dwell <= dwell + 7'd1;
          if (dwell == ((sweep == SW_SLEW) ? EDGE_WORDS : EYE_WORDS) + SLACK - 7'd2) begin
            if (sweep == SW_SLEW && rep_slew != 2'd2) begin
              rep_slew <= (rep_slew == 2'd0) ? 2'd3 : (rep_slew == 2'd3) ? 2'd1 : 2'd2;
              step     <= T_SWEEP_MOVE;
            end else if ((sweep == SW_COARSE && candidate) || sweep_code == sweep_last ||
                ((sweep == SW_TOP || sweep == SW_BOTTOM) && !edge_first && !edge_open)) begin
              step <= T_SWEEP_DRAIN;
            end else begin
              case (sweep)
                SW_SLEW: begin
                  sweep_code <= sweep_code + 7'd4;
                  dsk_target <= sweep_code + 7'd4;
                  rep_slew   <= '0;
                end
                SW_COARSE: begin
                  sweep_code <= sweep_code + COARSE_STEP;
                  dsk_target <= sweep_code + COARSE_STEP;
                end
                SW_TOP: begin
                  sweep_code <= sweep_code + 7'd1;
                  dsk_target <= sweep_code + 7'd1;
                end
                default: begin
                  sweep_code <= sweep_code - 7'd1;
                  dsk_target <= sweep_code - 7'd1;
                end
              endcase
              step <= T_SWEEP_MOVE;
            end
          end
        end
        T_SWEEP_DRAIN: begin
          if (outstanding == 3'd0 && !result && !result_seen) begin
            case (sweep)
              SW_SLEW: begin
                // at least one window's edges on the edge term at both codes
                if (turn_count >= 16'd64) begin
                  rep_slew <= nearest_slew;
                end else begin
                  rep_slew  <= SLEW_DEFAULT;
                  slew_flag <= 1'b1;
                end
                step <= T_RETURN;
              end
              SW_COARSE: begin
                if (candidate) begin
                  // walk up from inside the top of the run to its first failing code
                  sweep        <= SW_TOP;
                  sweep_code   <= wide ? run_b - 7'd2 : run_b;
                  sweep_last   <= 7'd127;
                  edge_first   <= 1'b1;
                  edge_open    <= 1'b1;
                  edge_bounded <= 1'b0;
                  step         <= T_SWEEP_MOVE;
                end else begin
                  step       <= T_FAILED;
                  step_cause <= CAUSE_DESKEW;
                end
              end
              SW_TOP: begin
                // then down from the bottom of the run
                top_whole    <= edge_bounded;
                sweep        <= SW_BOTTOM;
                sweep_code   <= wide ? run_a + 7'd2 : run_a;
                sweep_last   <= 7'd0;
                edge_first   <= 1'b1;
                edge_open    <= 1'b1;
                edge_bounded <= 1'b0;
                step         <= T_SWEEP_MOVE;
              end
              default: begin
                if (top_whole && edge_bounded) begin
                  dsk_target <= centre;
                  step       <= T_CENTRE;
                end else if (run_b <= COARSE_LAST - 7'd2 * COARSE_STEP) begin
                  // not whole once measured again, so look further up
                  sweep      <= SW_COARSE;
                  sweep_code <= run_b + 7'd2 * COARSE_STEP;
                  sweep_last <= COARSE_LAST;
                  prev_fail  <= 1'b0;
                  in_run     <= 1'b0;
                  candidate  <= 1'b0;
                  step       <= T_SWEEP_MOVE;
                end else begin
                  step       <= T_FAILED;
                  step_cause <= CAUSE_DESKEW;
                end
              end
            endcase
          end
        end
        T_CENTRE: begin
          if (dsk == dsk_target) begin
            deskewed    <= 1'b1;
            dsk_trained <= dsk_target;
            step        <= T_DONE;
          end
        end

        // the slew sweep moved dsk, so a follower takes back its trained code
        T_RETURN: begin
          dither <= 1'b0;
          if (deskewed) dsk_target <= dsk_trained;
          if (!deskewed || (dsk == dsk_trained && dsk_target == dsk_trained)) step <= T_DONE;
        end

        // final check with both ends sending
        T_CHECK: begin
          request       <= 1'b1;
          request_mode  <= WINDOW;
          request_words <= CHECK_WORDS;
          step          <= T_CHECK_WAIT;
        end
        T_CHECK_WAIT: begin
          if (result) begin
            if (eye_pass(result_a, result_b, CHECK_WORDS)) step <= T_DONE;
            else begin
              step       <= T_FAILED;
              step_cause <= CAUSE_CHECK;
            end
          end
        end

        default: step <= T_IDLE;
      endcase

      // sweep results, in the order the codes were visited
      if (result && (step == T_SWEEP_MOVE || step == T_SWEEP_DWELL || step == T_SWEEP_DRAIN)) begin
        case (sweep)
          SW_SLEW: begin
            if (result_tag[1:0] == 2'd3) begin
              turn_sum[0] <= turn_sum[0] + 16'($signed(result_a));
              turn_sum[3] <= turn_sum[3] + 16'($signed(result_b));
              turn_count  <= turn_count + {5'd0, result_c};
            end else if (result_tag[1:0] != 2'd0) begin
              turn_sum[result_tag[1:0]] <= turn_sum[result_tag[1:0]] + 16'($signed(result_a));
            end
          end
          SW_COARSE: begin
            if (!candidate) begin
              if (result_pass) begin
                if (!in_run) begin
                  in_run        <= 1'b1;
                  run_from_fail <= prev_fail;
                  run_a         <= result_tag;
                end
                run_b <= result_tag;
              end else begin
                if (in_run && run_from_fail) candidate <= 1'b1;
                in_run    <= 1'b0;
                prev_fail <= 1'b1;
              end
            end
          end
          // both edge walks: the run ends at the first failing code
          default: begin
            edge_first <= 1'b0;
            if (edge_open) begin
              if (result_pass) begin
                if (sweep == SW_TOP) run_hi <= result_tag;
                else                 run_lo <= result_tag;
              end else begin
                edge_open    <= 1'b0;
                edge_bounded <= !edge_first;
              end
            end
          end
        endcase
      end

      // no received words while measuring
      if (timeout && step != T_IDLE && step != T_DONE && step != T_FAILED) begin
        step       <= T_FAILED;
        step_cause <= CAUSE_DATA;
      end

      //------------------------------------------------------------------
      // phases and handshakes
      //------------------------------------------------------------------
      case (state)
        S_IDLE: begin
          if (enabled && !leader) begin
            state <= S_ANNOUNCE;
          end else if (enabled && start && !start_seen) begin
            restarts <= '0;
            state    <= S_RESTART;
          end
        end

        // a follower tells the leader it came out of reset
        S_ANNOUNCE: begin
          send       <= 1'b1;
          send_phase <= 3'd0;
          send_pass  <= 1'b0;
          phase      <= 3'd0;
          state      <= S_REQUEST_WAIT;
        end

        S_RESTART: begin
          drive       <= SILENT;
          rep_en      <= 1'b0;
          trim0       <= '0;
          trim1       <= '0;
          strength    <= STRENGTH_START;
          dither      <= 1'b0;
          rep_slew    <= SLEW_DEFAULT;
          dsk_target  <= '0;
          rep_trained <= 1'b0;
          deskewed    <= 1'b0;
          slew_flag   <= 1'b0;
          locked      <= 1'b0;
          failed      <= 1'b0;
          fail_cause  <= '0;
          phase       <= 3'd0;
          step        <= T_IDLE;
          flush       <= 1'b1;
          outstanding <= '0;
          send        <= 1'b1;
          send_phase  <= 3'd0;
          send_pass   <= 1'b1;
          timer       <= '0;
          state       <= S_RESTART_WAIT;
        end
        S_RESTART_WAIT: begin
          if (received && received_phase == 3'd0 && received_pass) begin
            phase <= 3'd1;
            state <= S_ENTER;
          end else if (received && received_phase == 3'd0) begin
            // the follower came out of reset after our request, so ask again
            restarts <= restarts + 2'd1;
            if (restarts == 2'd2) begin
              fail_cause <= CAUSE_PARTNER;
              state      <= S_FAIL;
            end else begin
              state <= S_RESTART;
            end
          end else if (ack_expired) begin
            fail_cause <= CAUSE_ACK;
            state      <= S_FAIL;
          end
        end

        // leader: set own driver and request the phase
        S_ENTER: begin
          drive        <= (phase == 3'd7 || (leader && (phase == 3'd2 || phase == 3'd4))) ? PRBS : SILENT;
          rep_en       <= rep_trained;
          partner_done <= 1'b0;
          send         <= 1'b1;
          send_phase   <= phase;
          send_pass    <= 1'b1;
          timer        <= '0;
          state        <= S_ACK_WAIT;
        end
        S_ACK_WAIT: begin
          if (received && received_phase == phase && received_pass) begin
            state <= S_RUN;
            timer <= '0;
          end else if (received && received_phase == 3'd0 && !received_pass) begin
            restarts <= restarts + 2'd1;
            if (restarts == 2'd2) begin
              fail_cause <= CAUSE_PARTNER;
              state      <= S_FAIL;
            end else begin
              state <= S_RESTART;
            end
          end else if (ack_expired) begin
            fail_cause <= CAUSE_ACK;
            state      <= S_FAIL;
          end
        end

        // follower: hold the driver for the pipeline depth, then acknowledge
        S_HOLD: begin
          drive  <= (phase == 3'd7 || (!leader && (phase == 3'd3 || phase == 3'd5))) ? PRBS : SILENT;
          rep_en <= rep_trained;
          if (received && received_phase == 3'd0) begin
            state <= S_RESTART;
          end else if (timer == 12'(DEPTH)) begin
            send       <= 1'b1;
            send_phase <= phase;
            send_pass  <= 1'b1;
            timer      <= '0;
            state      <= S_RUN;
          end
        end

        S_RUN: begin
          if (phase_expired) begin
            step       <= T_IDLE;
            fail_cause <= CAUSE_PHASE;
            state      <= S_FAIL;
          end else if (step == T_IDLE) begin
            again      <= drives_again;
            bit_index  <= 3'd5;
            echo_group <= '0;
            echo_seen  <= '0;
            code0      <= '0;
            code1     <= '0;
            if (phase == 3'd1 || phase == 3'd6) step <= T_TRIM;
            else if (drives_first || drives_again) step <= T_ECHO;
            else if (measures_first) step <= T_DESKEW;
            else if (phase == 3'd7) step <= T_CHECK;
            else step <= T_DONE;
          end else if (step == T_DONE || step == T_FAILED) begin
            step <= T_IDLE;
            if (step == T_FAILED) begin
              fail_cause <= step_cause;
              state      <= S_FAIL;
              send       <= 1'b1;
              send_phase <= leader ? 3'd0 : phase;
              send_pass  <= 1'b0;
            end else if (leader) begin
              state <= S_PARTNER_WAIT;
              timer <= '0;
            end else begin
              send       <= 1'b1;
              send_phase <= phase;
              send_pass  <= 1'b1;
              timer      <= '0;
              if (phase == 3'd7) state <= S_LOCK;
              else               state <= S_REQUEST_WAIT;
            end
          end
          if (received) begin
            if (leader && received_phase == phase) begin
              partner_done <= 1'b1;
              partner_pass <= received_pass;
            end else if (received_phase == 3'd0 && (leader ? !received_pass : 1'b1)) begin
              step  <= T_IDLE;
              state <= S_RESTART;
            end
          end
        end

        S_PARTNER_WAIT: begin
          if (partner_done || (received && received_phase == phase)) begin
            if (partner_done ? partner_pass : received_pass) begin
              if (phase == 3'd7) state <= S_LOCK;
              else begin
                phase <= phase + 3'd1;
                state <= S_ENTER;
              end
            end else begin
              fail_cause <= CAUSE_PARTNER;
              state      <= S_FAIL;
            end
          end else if (received && received_phase == 3'd0 && !received_pass) begin
            state <= S_RESTART;
          end else if (phase_expired) begin
            fail_cause <= CAUSE_PHASE;
            state      <= S_FAIL;
          end
        end

        // follower: wait for the next request
        S_REQUEST_WAIT: begin
          if (received) begin
            if (received_phase == 3'd0) begin
              state <= S_RESTART;
            end else if (received_phase == phase + 3'd1) begin
              phase <= received_phase;
              timer <= '0;
              state <= S_HOLD;
            end else begin
              send       <= 1'b1;
              send_phase <= 3'd0;
              send_pass  <= 1'b0;
            end
          end else if (phase != 3'd0 && phase_expired) begin
            fail_cause <= CAUSE_PHASE;
            state      <= S_FAIL;
          end
        end

        S_LOCK: begin
          locked <= 1'b1;
          rep_en <= 1'b1;
          drive  <= (pattern == 2'd1) ? CLOCK : (pattern == 2'd2) ? SILENT : PRBS;
          if (leader && start && !start_seen) begin
            restarts <= '0;
            state    <= S_RESTART;
          end else if (!leader && received) begin
            if (received_phase == 3'd0) state <= S_RESTART;
            else begin
              send       <= 1'b1;
              send_phase <= 3'd0;
              send_pass  <= 1'b0;
            end
          end
        end

        S_FAIL: begin
          failed <= 1'b1;
          dither <= 1'b0;
          locked <= 1'b0;
          drive  <= SILENT;
          step   <= T_IDLE;
          if (leader && start && !start_seen) begin
            restarts <= '0;
            state    <= S_RESTART;
          end else if (!leader && received) begin
            if (received_phase == 3'd0) state <= S_RESTART;
            else begin
              send       <= 1'b1;
              send_phase <= 3'd0;
              send_pass  <= 1'b0;
            end
          end
        end

        default: state <= S_IDLE;
      endcase

      // a change of role starts over from idle
      if (leader != role_seen) begin
        state <= S_IDLE;
        step  <= T_IDLE;
        drive <= SILENT;
      end

      // the follower answers a restart once its codes are back to defaults
      if (state == S_RESTART && !leader) begin
        send_pass <= 1'b1;
        state     <= S_REQUEST_WAIT;
      end
    end
  end

  // While slew is measured the strength alternates word by word between
  // the trained code and the next one up. The null of the settled
  // residual lies between the two, so its bias on the edge correlation
  // averages out and only the slew error is left.
  assign rep_str = (dither && flip) ? ((strength == 5'd31) ? 5'd30 : strength + 5'd1) : strength;

  always_comb begin
    case (state)
      S_IDLE:                                 state_code = 4'd0;
      S_ANNOUNCE, S_RESTART, S_RESTART_WAIT:  state_code = 4'd1;
      S_ENTER, S_ACK_WAIT, S_HOLD:            state_code = 4'd2;
      S_RUN:                                  state_code = 4'd3;
      S_PARTNER_WAIT, S_REQUEST_WAIT:         state_code = 4'd4;
      S_LOCK:                                 state_code = 4'd5;
      default:                                state_code = 4'd6;
    endcase
  end

endmodule
