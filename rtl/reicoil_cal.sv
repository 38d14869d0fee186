// Reicoil calibration and training sequencer

module reicoil_cal
  import reicoil_pkg::*;
(
  input  logic                  clk,            // common receive clock
  input  logic                  ref_clk,        // receiving die's reference clock
  input  logic                  ring_clk,       // rx_ring output
  input  logic                  rst_n,
  input  logic [BITS-1:0]       bit_clk,

  // Receive path
  input  logic [BITS-1:0][7:0]  decide_set,
  input  logic [BITS-1:0][7:0]  decide_reset,
  input  logic [BITS-1:0][15:0] errors,
  input  logic [BITS-1:0][7:0]  set_count,
  input  logic [BITS-1:0][7:0]  reset_count,
  input  logic [BITS-1:0]       aligned,
  input  logic [BITS-1:0][9:0]  frame_word,
  input  logic [BITS-1:0]       started,
  input  logic                  data_valid,
  input  logic [BITS-1:0]       strobe_running,
  output logic                  restart,
  output logic                  word_phase,
  output logic                  long_sequence,
  output logic                  checker_lock,
  output logic                  checker_count,
  output logic                  align_enable,
  output logic                  start_enable,

  // Front end
  output logic [4*BITS-1:0][7:0] trim,          // signed, StrongARM 4b + 2p + r
  output logic [BITS-1:0][7:0]  strobe_code,    // each retimed into its bit's clock
  output logic                  ring_enable,
  output logic [7:0]            ring_code,

  // Registers, reference clock side
  input  logic [7:0]            threshold,
  input  logic [7:0]            spread,
  input  logic [11:0]           ring_window,
  input  logic [1:0]            mode,
  input  logic                  auto_retrain,
  input  logic                  retrain,        // one reference cycle
  input  logic                  status_clear,   // one reference cycle
  input  logic                  trim_override,
  input  logic [4*BITS-1:0][7:0] trim_value,
  input  logic                  strobe_override,
  input  logic [BITS-1:0][7:0]  strobe_value,
  output logic                  trained,        // sideband to the transmitter
  output logic [13:0]           status,
  output logic [BITS-1:0][15:0] error_view,
  output logic [4*BITS-1:0][7:0] trim_view,
  output logic [BITS-1:0][7:0]  strobe_view
);

  // Status bits
  localparam int S_TRAINED = 0;
  localparam int S_MISSION = 1;
  localparam int S_NO_CLOCK = 2;
  localparam int S_CLOCK_LOST = 3;
  localparam int S_TRIM_RANGE = 4;
  localparam int S_TRIM_TIMEOUT = 5;
  localparam int S_QUIET_TIMEOUT = 6;
  localparam int S_WINDOW_EMPTY = 7;
  localparam int S_SWEEP_TIMEOUT = 8;
  localparam int S_ALIGN_TIMEOUT = 9;
  localparam int S_START_TIMEOUT = 10;
  localparam int S_RETRAIN_REQUEST = 11;
  localparam int S_RING_FAILURE = 12;
  localparam int S_STROBE_STOPPED = 13;

  // Cycles from a code change to the decisions it makes at the checker
  localparam int LATENCY = 8;

  // Coarse step of the sweep, and frames that the second trim may take
  localparam int SWEEP_STEP = (SWEEP_TOP + 1) / 32;
  localparam int TRIM2_FRAMES = 3;

  typedef enum logic [3:0] {
    IDLE, TRIM, THRESHOLD, QUIET, COARSE, GAP, FINE, PLACE, ALIGN, TRIM2_WAIT, TRIM2, THRESHOLD2,
    TRAINED, MISSION, FAIL
  } state_t;

  // ---------------------------------------------------------------------------------------------
  // Reference clock side: clock detect, time-outs, ring count, sideband

  logic [1:0] ref_reset_sync;
  logic ref_rst_n;
  logic [2:0] tick_sync;
  logic [3:0] clock_quiet;
  logic clock_ok;
  logic [5:0] clock_good;
  logic run;
  logic [9:0] watchdog;
  logic [1:0][3:0] state_sync;
  logic [2:0] change_sync;
  logic [1:0] request_sync;
  logic [1:0] fail_sync;
  logic [1:0] retrain_event_sync;
  logic retrain_event_seen;
  logic [3:0] state_seen;
  logic [13:0] ref_status;
  logic [1:0][13:0] sticky_sync;
  logic clear_toggle;
  logic [2:0] clear_sync;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) ref_reset_sync <= 2'b00;
    else ref_reset_sync <= {ref_reset_sync[0], 1'b1};
  end
  assign ref_rst_n = ref_reset_sync[1];

  // Watch the restored clock through a divided tick
  logic [3:0] tick_divider;
  logic tick;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick_divider <= '0;
      tick <= 1'b0;
    end else begin
      tick_divider <= tick_divider + 4'd1;
      if (tick_divider == 4'd15) tick <= ~tick;
    end
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      tick_sync <= '0;
      clock_quiet <= 4'hf;
    end else begin
      tick_sync <= {tick_sync[1:0], tick};
      if (tick_sync[2] != tick_sync[1]) clock_quiet <= '0;
      else if (clock_quiet != 4'hf) clock_quiet <= clock_quiet + 4'd1;
    end
  end
  // The tick toggles every 16 receive cycles, four reference cycles
  assign clock_ok = clock_quiet < 4'd8;

  state_t state;
  logic state_change;
  logic trained_request;
  logic fail_flag;
  logic retrain_event;
  logic [13:0] sticky;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state_sync <= '0;
      change_sync <= '0;
      request_sync <= '0;
      fail_sync <= '0;
      retrain_event_sync <= '0;
      sticky_sync <= '0;
    end else begin
      state_sync <= {state_sync[0], state};
      change_sync <= {change_sync[1:0], state_change};
      request_sync <= {request_sync[0], trained_request};
      fail_sync <= {fail_sync[0], fail_flag};
      retrain_event_sync <= {retrain_event_sync[0], retrain_event};
      sticky_sync <= {sticky_sync[0], sticky};
    end
  end

  // Time-out of each state in reference cycles
  function automatic logic [9:0] limit(input state_t s);
    case (s)
      IDLE: return 10'd300;
      TRIM, THRESHOLD: return 10'd700;
      QUIET: return 10'd700;
      COARSE, GAP, FINE, PLACE: return 10'd400;
      ALIGN: return 10'd700;
      TRIM2_WAIT, TRIM2, THRESHOLD2: return 10'd800;
      TRAINED: return 10'd800;
      default: return 10'd1023;
    endcase
  endfunction

  // Supervise: detect the clock, then run the sequencer until a failure, a time-out or a retrain
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      run <= 1'b0;
      clock_good <= '0;
      watchdog <= '0;
      ref_status <= '0;
      retrain_event_seen <= 1'b0;
      state_seen <= '0;
      clear_toggle <= 1'b0;
    end else begin
      logic [13:0] flags;
      flags = '0;
      if (change_sync[2] != change_sync[1] || state_seen != state_sync[1]) watchdog <= '0;
      else if (watchdog != 10'h3ff) watchdog <= watchdog + 10'd1;
      retrain_event_seen <= retrain_event_sync[1];
      state_seen <= state_sync[1];

      if (!run) begin
        if (!clock_ok) clock_good <= '0;
        else if (clock_good != 6'h3f) clock_good <= clock_good + 6'd1;
        if (clock_good == 6'h3f) begin
          run <= 1'b1;
          watchdog <= '0;
        end else if (watchdog >= 10'd500) begin
          flags[S_NO_CLOCK] = 1'b1;
          watchdog <= '0;
        end
      end else begin
        if (!clock_ok) flags[S_CLOCK_LOST] = 1'b1;
        // Judge the time-out only once the watchdog has restarted for the present state
        if (state_t'(state_sync[1]) != MISSION && state_seen == state_sync[1] && change_sync[2] == change_sync[1]
            && watchdog >= limit(state_t'(state_sync[1]))) begin
          case (state_t'(state_sync[1]))
            TRIM, THRESHOLD, TRIM2_WAIT, TRIM2, THRESHOLD2: flags[S_TRIM_TIMEOUT] = 1'b1;
            QUIET: flags[S_QUIET_TIMEOUT] = 1'b1;
            COARSE, GAP, FINE, PLACE: flags[S_SWEEP_TIMEOUT] = 1'b1;
            ALIGN: flags[S_ALIGN_TIMEOUT] = 1'b1;
            TRAINED: flags[S_START_TIMEOUT] = 1'b1;
            default: flags[S_NO_CLOCK] = 1'b1;
          endcase
        end
        if (!clock_ok || fail_sync[1] || retrain || flags != '0
            || (auto_retrain && retrain_event_sync[1] != retrain_event_seen)) begin
          run <= 1'b0;
          clock_good <= '0;
          watchdog <= '0;
        end
      end
      ref_status <= status_clear ? flags : ref_status | flags;
      if (status_clear) clear_toggle <= ~clear_toggle;
    end
  end

  assign trained = run && clock_ok && request_sync[1];

  // Count the ring on its own clock in Gray code
  logic [1:0] ring_reset_sync;
  logic [15:0] ring_count;
  logic [15:0] ring_gray;
  always_ff @(posedge ring_clk or negedge rst_n) begin
    if (!rst_n) ring_reset_sync <= 2'b00;
    else ring_reset_sync <= {ring_reset_sync[0], 1'b1};
  end
  always_ff @(posedge ring_clk or negedge ring_reset_sync[1]) begin
    if (!ring_reset_sync[1]) begin
      ring_count <= '0;
      ring_gray <= '0;
    end else begin
      ring_count <= ring_count + 16'd1;
      ring_gray <= (ring_count + 16'd1) ^ ((ring_count + 16'd1) >> 1);
    end
  end

  // Measure ring edges in windows that alternate between codes 255 and 0, code 255 first after each start
  logic [1:0][15:0] ring_sync;
  logic [15:0] ring_binary;
  logic [15:0] ring_start;
  logic [11:0] window_count;
  logic slow_window;
  logic [15:0] count_slow;
  logic [15:0] count_fast;
  logic measure_toggle;
  logic run_seen;

  always_comb begin
    ring_binary[15] = ring_sync[1][15];
    for (int i = 14; i >= 0; i--) ring_binary[i] = ring_binary[i + 1] ^ ring_sync[1][i];
  end

  // Toggle after each code-0 window, so that both counts then come from neighbouring windows
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ring_sync <= '0;
      ring_start <= '0;
      window_count <= '0;
      slow_window <= 1'b1;
      count_slow <= '0;
      count_fast <= '0;
      measure_toggle <= 1'b0;
      run_seen <= 1'b0;
    end else begin
      ring_sync <= {ring_sync[0], ring_gray};
      run_seen <= run;
      if (run && !run_seen) begin
        slow_window <= 1'b1;
        window_count <= '0;
        ring_start <= ring_binary;
      end else if (window_count >= ring_window - 12'd1) begin
        window_count <= '0;
        ring_start <= ring_binary;
        slow_window <= ~slow_window;
        if (slow_window) count_slow <= ring_binary - ring_start;
        else begin
          count_fast <= ring_binary - ring_start;
          measure_toggle <= ~measure_toggle;
        end
      end else begin
        window_count <= window_count + 12'd1;
      end
    end
  end
  assign ring_enable = 1'b1;
  assign ring_code = slow_window ? 8'd255 : 8'd0;

  // ---------------------------------------------------------------------------------------------
  // Receive clock side: the sequencer

  logic [1:0] clk_reset_sync;
  logic clk_rst_n;
  logic [1:0] run_sync;
  logic [2:0] measure_sync;
  logic [2:0] retrain_sync;
  logic [1:0][1:0] mode_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) clk_reset_sync <= 2'b00;
    else clk_reset_sync <= {clk_reset_sync[0], 1'b1};
  end
  assign clk_rst_n = clk_reset_sync[1];

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      run_sync <= '0;
      measure_sync <= '0;
      mode_sync <= '0;
      clear_sync <= '0;
    end else begin
      run_sync <= {run_sync[0], run};
      clear_sync <= {clear_sync[1:0], clear_toggle};
      measure_sync <= {measure_sync[1:0], measure_toggle};
      mode_sync <= {mode_sync[0], mode};
    end
  end

  // Trim engine state, offset-binary codes
  logic [4*BITS-1:0][7:0] search_code;
  logic [4*BITS-1:0][7:0] previous_code;
  logic [4*BITS-1:0][5:0] votes;
  logic [4*BITS-1:0][7:0] final_trim;
  logic have_previous;
  logic have_result;
  logic [2:0] trim_step;
  logic [3:0] trim_cycle;
  logic searching;

  // Sweep state
  logic [BITS-1:0][7:0] code;
  logic [5:0] sweep_index;
  logic [4:0] sweep_cycle;
  logic [5:0] silent_words;
  logic [3:0] sweep_pending;
  logic [5:0] evaluate_index;
  logic [4:0] evaluate_cycle;
  logic evaluating;
  logic judge;
  logic [5:0] judge_index;
  logic [BITS-1:0] found;
  logic [BITS-1:0][4:0] window_first;
  logic [BITS-1:0][4:0] window_last;
  logic [BITS-1:0][7:0] window_room;
  logic [BITS-1:0][7:0] lower_edge;
  logic [BITS-1:0][7:0] upper_edge;
  logic [BITS-1:0] upper_failed;
  logic [BITS-1:0] pass;
  logic [BITS-1:0] near_pass;
  logic [BITS-1:0] near_found;
  logic [BITS-1:0][4:0] near_first;
  logic [BITS-1:0][4:0] near_last;
  logic [BITS-1:0][7:0] near_room;
  logic [BITS-1:0] near_mode;
  logic [BITS-1:0][7:0] near_base;
  logic [31:0] coarse_pass [BITS];
  logic [31:0] coarse_near [BITS];
  logic scan_second;
  logic scan_done;
  logic [4:0] scan_index;
  logic [BITS-1:0] scan_in_run [2];
  logic [BITS-1:0] scan_failed [2];
  logic [4:0] scan_first [2][BITS];
  logic [4:0] widest [2][BITS];
  logic [1:0] trim2_frames;
  logic [BITS-1:0] fine_active;
  logic [BITS-1:0][7:0] fine_first;
  logic [BITS-1:0][4:0] fine_length;
  logic [BITS-1:0][4:0] fine_best;

  // Tracking state
  logic [15:0] train_fast;
  logic [15:0] train_slow;
  logic [15:0] latest_fast;
  logic [15:0] latest_slow;
  logic latest_valid;
  logic [3:0] track_index;
  logic tracking;
  logic [2:0] test_lock;

  logic [7:0] wait_cycles;
  logic checker_lock_hold;
  logic checker_count_hold;
  logic [1:0][7:0] threshold_sync;
  logic [1:0][7:0] spread_sync;

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      threshold_sync <= '0;
      spread_sync <= '0;
    end else begin
      threshold_sync <= {threshold_sync[0], threshold};
      spread_sync <= {spread_sync[0], spread};
    end
  end

  // Code of a coarse step, the centre of a window of coarse codes, and its room to the nearer end of the
  // swept range
  function automatic logic [7:0] coarse_code(input logic [4:0] index);
    return 8'({3'd0, index} * 8'(SWEEP_STEP));
  endfunction

  function automatic logic [8:0] coarse_centre(input logic [4:0] first, input logic [4:0] last);
    return 9'(({5'd0, first} + {5'd0, last}) * 10'(SWEEP_STEP) >> 1);
  endfunction

  function automatic logic [7:0] coarse_room(input logic [4:0] first, input logic [4:0] last);
    logic [8:0] centre;
    centre = coarse_centre(first, last);
    return (centre < 9'(SWEEP_TOP) - centre) ? centre[7:0] : 8'(9'(SWEEP_TOP) - centre);
  endfunction

  // Add the threshold to a null code and check the range
  function automatic logic [8:0] with_threshold(input logic [7:0] offset_binary, input logic reset_side,
                                                input logic [7:0] amount);
    logic signed [9:0] sum;
    sum = $signed({2'b00, offset_binary}) - 10'sd128;
    sum = reset_side ? sum - $signed({2'b00, amount}) : sum + $signed({2'b00, amount});
    return {(sum < -10'sd128 || sum > 10'sd127), sum[7:0]};
  endfunction

  // Pass test of a strobe code
  always_comb begin
    for (int b = 0; b < BITS; b++)
      pass[b] = errors[b] == 16'd0 && set_count[b] >= 8'd20 && reset_count[b] >= 8'd20;
  end

  // A coarse code with a few errors marks a window narrower than the coarse step, which no coarse
  // code may hit cleanly; the fine codes around it must still pass cleanly
  always_comb begin
    for (int b = 0; b < BITS; b++)
      near_pass[b] = errors[b] < 16'd16 && set_count[b] >= 8'd20 && reset_count[b] >= 8'd20;
  end

  // Tracking arithmetic by shift and add, one multiplier bit a cycle
  typedef enum logic [1:0] {PAIR, BOUND, WEIGHT, PRODUCT} track_phase_t;
  track_phase_t track_phase;
  logic [15:0] span;
  logic [15:0] now_span;
  logic [7:0] track_code;
  logic [57:0] multiplicand_a;
  logic [57:0] multiplicand_b;
  logic [31:0] multiplier_a;
  logic [31:0] multiplier_b;
  logic [57:0] accumulator_a;
  logic [57:0] accumulator_b;
  logic [5:0] multiply_count;
  logic [31:0] pair_trained;
  logic [31:0] pair_now;
  logic [57:0] bound;
  logic [15:0] now_fast;
  logic [15:0] now_slow;
  logic [BITS-1:0][7:0] trained_code;
  assign track_code = code[track_index[2:0]];
  assign span = train_fast - train_slow;
  assign now_span = now_fast - now_slow;

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      state <= IDLE;
      state_change <= 1'b0;
      trained_request <= 1'b0;
      fail_flag <= 1'b0;
      retrain_event <= 1'b0;
      sticky <= '0;
      word_phase <= 1'b0;
      restart <= 1'b1;
      checker_lock_hold <= 1'b1;
      checker_count_hold <= 1'b0;
      align_enable <= 1'b0;
      start_enable <= 1'b0;
      search_code <= '0;
      previous_code <= '0;
      votes <= '0;
      final_trim <= '0;
      have_previous <= 1'b0;
      have_result <= 1'b0;
      trim_step <= '0;
      trim_cycle <= '0;
      searching <= 1'b0;
      code <= '0;
      sweep_index <= '0;
      sweep_cycle <= '0;
      silent_words <= '0;
      sweep_pending <= '0;
      evaluate_index <= '0;
      evaluate_cycle <= '0;
      evaluating <= 1'b0;
      judge <= 1'b0;
      judge_index <= '0;
      found <= '0;
      scan_second <= 1'b0;
      scan_done <= 1'b0;
      scan_index <= '0;
      for (int k = 0; k < 2; k++) begin
        scan_in_run[k] <= '0;
        scan_failed[k] <= '0;
        for (int b = 0; b < BITS; b++) begin
          scan_first[k][b] <= '0;
          widest[k][b] <= '0;
        end
      end
      for (int b = 0; b < BITS; b++) begin
        coarse_pass[b] <= '0;
        coarse_near[b] <= '0;
      end
      trim2_frames <= '0;
      window_first <= '0;
      window_last <= '0;
      window_room <= '0;
      lower_edge <= '0;
      upper_edge <= '0;
      upper_failed <= '0;
      near_found <= '0;
      near_first <= '0;
      near_last <= '0;
      near_room <= '0;
      near_mode <= '0;
      near_base <= '0;
      fine_active <= '0;
      fine_first <= '0;
      fine_length <= '0;
      fine_best <= '0;
      train_fast <= '0;
      train_slow <= '0;
      track_phase <= PAIR;
      multiplicand_a <= '0;
      multiplicand_b <= '0;
      multiplier_a <= '0;
      multiplier_b <= '0;
      accumulator_a <= '0;
      accumulator_b <= '0;
      multiply_count <= '0;
      pair_trained <= '0;
      pair_now <= '0;
      bound <= '0;
      now_fast <= '0;
      now_slow <= '0;
      trained_code <= '0;
      latest_fast <= '0;
      latest_slow <= '0;
      latest_valid <= 1'b0;
      track_index <= '0;
      tracking <= 1'b0;
      test_lock <= '0;
      wait_cycles <= '0;
    end else begin
      state_t next;
      next = state;
      word_phase <= ~word_phase;
      restart <= 1'b0;
      checker_count_hold <= 1'b0;

      // Trim engine: 8 steps of 6 words, votes over the last 4 words of each step
      if (searching) begin
        trim_cycle <= trim_cycle + 4'd1;
        if (trim_cycle == 4'd0) begin
          for (int i = 0; i < 4 * BITS; i++) votes[i] <= '0;
        end else if (trim_cycle >= 4'd4) begin
          // Count each StrongARM's outputs of 1: the reset StrongARMs fire low
          for (int b = 0; b < BITS; b++) begin
            logic [7:0] set_now, reset_now;
            set_now = decide_set[b];
            reset_now = ~decide_reset[b];
            votes[4 * b] <= votes[4 * b] + {5'd0, set_now[0]} + {5'd0, set_now[2]} + {5'd0, set_now[4]} + {5'd0, set_now[6]};
            votes[4 * b + 1] <= votes[4 * b + 1] + {5'd0, reset_now[0]} + {5'd0, reset_now[2]} + {5'd0, reset_now[4]} + {5'd0, reset_now[6]};
            votes[4 * b + 2] <= votes[4 * b + 2] + {5'd0, set_now[1]} + {5'd0, set_now[3]} + {5'd0, set_now[5]} + {5'd0, set_now[7]};
            votes[4 * b + 3] <= votes[4 * b + 3] + {5'd0, reset_now[1]} + {5'd0, reset_now[3]} + {5'd0, reset_now[5]} + {5'd0, reset_now[7]};
          end
        end
        if (trim_cycle == 4'd11) begin
          trim_cycle <= '0;
          for (int i = 0; i < 4 * BITS; i++) begin
            logic [7:0] tested;
            tested = search_code[i];
            // Keep the bit when most decisions fire, the trip point still lies below zero
            if (votes[i] <= 6'd16) tested[trim_step] = 1'b0;
            if (trim_step != 3'd0) tested[trim_step - 3'd1] = 1'b1;
            search_code[i] <= tested;
          end
          if (trim_step != 3'd0) trim_step <= trim_step - 3'd1;
          else begin
            searching <= 1'b0;
            have_result <= 1'b1;
          end
        end
      end

      case (state)
        IDLE: begin
          trained_request <= 1'b0;
          fail_flag <= 1'b0;
          align_enable <= 1'b0;
          start_enable <= 1'b0;
          restart <= 1'b1;
          checker_lock_hold <= 1'b1;
          tracking <= 1'b0;
          // Hold the spread codes while idle, so that a line stopped at a higher code runs again
          for (int b = 0; b < BITS; b++) code[b] <= 8'(b) * spread_sync[1];
          if (run_sync[1]) begin
            next = TRIM;
            have_previous <= 1'b0;
            have_result <= 1'b0;
            latest_valid <= 1'b0;
            wait_cycles <= '0;
          end
        end

        // Repeat the search until two results agree within 2 LSB for every StrongARM
        TRIM, TRIM2: begin
          if (wait_cycles != 8'd16) wait_cycles <= wait_cycles + 8'd1;
          // Give the second trim up at the end of its quiet segment, and for good after TRIM2_FRAMES frames,
          // because each new frame restarts the watchdog
          if (state == TRIM2 && frame_word[0] >= 10'd184 && frame_word[0] < 10'd1000) begin
            searching <= 1'b0;
            if (trim2_frames == 2'(TRIM2_FRAMES - 1)) begin
              sticky[S_TRIM_TIMEOUT] <= 1'b1;
              next = FAIL;
            end else begin
              trim2_frames <= trim2_frames + 2'd1;
              next = TRIM2_WAIT;
            end
          end else if (!searching && wait_cycles == 8'd16) begin
            logic agree;
            agree = have_result && have_previous;
            for (int i = 0; i < 4 * BITS; i++) begin
              logic [8:0] difference;
              difference = {1'b0, search_code[i]} - {1'b0, previous_code[i]};
              if (difference > 9'd2 && difference < 9'h1fe) agree = 1'b0;
            end
            if (agree) begin
              if (state == TRIM) next = THRESHOLD;
              else next = THRESHOLD2;
            end else begin
              if (have_result) begin
                previous_code <= search_code;
                have_previous <= 1'b1;
              end
              have_result <= 1'b0;
              searching <= 1'b1;
              trim_step <= 3'd7;
              trim_cycle <= '0;
              for (int i = 0; i < 4 * BITS; i++) search_code[i] <= 8'h80;
            end
          end
        end

        // Add the threshold: the +Vth StrongARMs up, the -Vth ones down, all within range
        THRESHOLD, THRESHOLD2: begin
          logic out_of_range;
          out_of_range = 1'b0;
          for (int i = 0; i < 4 * BITS; i++) begin
            logic [8:0] sum;
            sum = with_threshold(search_code[i], i[0], threshold_sync[1]);
            final_trim[i] <= sum[7:0];
            if (sum[8] || search_code[i] == 8'h00 || search_code[i] == 8'hff) out_of_range = 1'b1;
          end
          if (out_of_range) begin
            sticky[S_TRIM_RANGE] <= 1'b1;
            next = FAIL;
          end else if (state == THRESHOLD) begin
            next = QUIET;
            silent_words <= '0;
            wait_cycles <= '0;
          end else begin
            next = TRAINED;
          end
        end

        // Wait for 32 words with no decision on any bit, then start the sweep at the first decision
        QUIET: begin
          logic any;
          any = 1'b0;
          for (int b = 0; b < BITS; b++) if (decide_set[b] != 8'd0 || decide_reset[b] != 8'd0) any = 1'b1;
          if (wait_cycles != 8'd16) wait_cycles <= wait_cycles + 8'd1;
          else if (any && silent_words == 6'd32) begin
            next = COARSE;
            sweep_index <= '0;
            sweep_cycle <= '0;
            evaluating <= 1'b0;
            found <= '0;
            near_found <= '0;
            scan_done <= 1'b0;
            scan_second <= 1'b0;
            scan_index <= '0;
            for (int k = 0; k < 2; k++) begin
              scan_in_run[k] <= '0;
              scan_failed[k] <= '0;
              for (int b = 0; b < BITS; b++) widest[k][b] <= '0;
            end
            near_mode <= '0;
            for (int b = 0; b < BITS; b++) code[b] <= '0;
          end else if (any) silent_words <= '0;
          else if (word_phase && silent_words != 6'd32) silent_words <= silent_words + 6'd1;
        end

        // Step the codes: 32 coarse codes, a gap for the last result, 16 fine codes
        COARSE, FINE: begin
          sweep_cycle <= sweep_cycle + 5'd1;
          if (sweep_cycle == 5'd23) begin
            sweep_cycle <= '0;
            sweep_index <= sweep_index + 6'd1;
            if (state == COARSE && sweep_index == 6'd31) next = GAP;
            else if (state == FINE && sweep_index == 6'd47) next = GAP;
            else begin
              for (int b = 0; b < BITS; b++) begin
                logic [5:0] n;
                n = sweep_index + 6'd1;
                if (state == COARSE) code[b] <= coarse_code(n[4:0]);
                else if (near_mode[b]) code[b] <= near_base[b] + 8'(n - 6'd32);
                else if (n < 6'd40) code[b] <= coarse_code(window_first[b]) - 8'd7 + 8'(n - 6'd32);
                else code[b] <= coarse_code(window_last[b]) + 8'(n - 6'd40);
              end
            end
          end
        end

        GAP: begin
          if (!evaluating && !judge && sweep_pending == '0 && sweep_index == 6'd32 && !scan_done) begin
            // Scan the coarse results twice, one code a cycle, first for the widest complete window and then
            // for the one with the most room among those at least 80 % as wide. A complete window has a
            // failing code on either side. A width is known only to a coarse step, so a window one code
            // short of 80 % still counts, because windows of one lobe a UI apart often differ by one code.
            // The lines are parked at code 0 meanwhile, so that a line stopped at a high code runs again
            // before the fine sweep.
            for (int b = 0; b < BITS; b++) code[b] <= '0;
            for (int k = 0; k < 2; k++) begin
              for (int b = 0; b < BITS; b++) begin
                logic present;
                logic [7:0] width;
                logic [7:0] room;
                present = k == 0 ? coarse_pass[b][scan_index] : coarse_near[b][scan_index];
                width = 8'(scan_index - scan_first[k][b]);
                room = coarse_room(scan_first[k][b], scan_index - 5'd1);
                if (present) begin
                  if (!scan_in_run[k][b]) scan_first[k][b] <= scan_index;
                  scan_in_run[k][b] <= 1'b1;
                end else begin
                  if (scan_in_run[k][b] && scan_failed[k][b]) begin
                    if (!scan_second) begin
                      if (width > 8'(widest[k][b])) widest[k][b] <= width[4:0];
                    end else if ((width + 8'd1) * 8'd5 >= 8'(widest[k][b]) * 8'd4) begin
                      if (k == 0 && (!found[b] || room > window_room[b])) begin
                        found[b] <= 1'b1;
                        window_room[b] <= room;
                        window_first[b] <= scan_first[k][b];
                        window_last[b] <= scan_index - 5'd1;
                      end
                      if (k == 1 && (!near_found[b] || room > near_room[b])) begin
                        near_found[b] <= 1'b1;
                        near_room[b] <= room;
                        near_first[b] <= scan_first[k][b];
                        near_last[b] <= scan_index - 5'd1;
                      end
                    end
                  end
                  scan_in_run[k][b] <= 1'b0;
                  scan_failed[k][b] <= 1'b1;
                end
              end
            end
            scan_index <= scan_index + 5'd1;
            if (scan_index == 5'd31) begin
              for (int k = 0; k < 2; k++) begin
                scan_in_run[k] <= '0;
                scan_failed[k] <= '0;
              end
              scan_second <= 1'b1;
              if (scan_second) scan_done <= 1'b1;
            end
          end else if (!evaluating && !judge && sweep_pending == '0) begin
            // Fall back on a window of near passes for a bit with no clean one
            if (sweep_index == 6'd32) begin
              if ((found | near_found) != '1) begin
                sticky[S_WINDOW_EMPTY] <= 1'b1;
                next = FAIL;
              end else begin
                next = FINE;
                sweep_cycle <= '0;
                fine_active <= '0;
                fine_length <= '0;
                fine_best <= '0;
                // Centre the sixteen fine codes on a near window, which may hold its clean passes
                // anywhere between its coarse codes
                for (int b = 0; b < BITS; b++) begin
                  logic [8:0] centre;
                  logic [7:0] base;
                  centre = coarse_centre(near_first[b], near_last[b]);
                  base = centre < 9'd8 ? 8'd0 : centre > 9'(SWEEP_TOP - 8) ? 8'(SWEEP_TOP - 15) : 8'(centre - 9'd8);
                  near_mode[b] <= !found[b];
                  near_base[b] <= base;
                  code[b] <= found[b] ? coarse_code(window_first[b]) - 8'd7 : base;
                  lower_edge[b] <= coarse_code(window_first[b]) - 8'd7;
                  upper_edge[b] <= coarse_code(window_last[b]) + 8'd7;
                  upper_failed[b] <= 1'b0;
                end
              end
            end else begin
              // Refuse a near window without two clean fine codes in a row, which one lucky count can fake
              logic narrow;
              narrow = 1'b0;
              for (int b = 0; b < BITS; b++) if (near_mode[b] && fine_best[b] < 5'd2) narrow = 1'b1;
              if (narrow) begin
                sticky[S_WINDOW_EMPTY] <= 1'b1;
                next = FAIL;
              end else begin
                next = PLACE;
                wait_cycles <= '0;
              end
            end
          end
        end

        // Set the centre of the chosen window, and wait for every line to pass edges at it
        PLACE: begin
          for (int b = 0; b < BITS; b++) code[b] <= 8'(({1'b0, lower_edge[b]} + {1'b0, upper_edge[b]}) >> 1);
          if (wait_cycles != 8'd31) wait_cycles <= wait_cycles + 8'd1;
          else if (strobe_running == '1) next = ALIGN;
        end

        ALIGN: begin
          align_enable <= 1'b1;
          if (aligned == '1) begin
            next = TRIM2_WAIT;
            trim2_frames <= '0;
          end
        end

        // Run the second trim in the next quiet segment, where every bit is past its word 8
        TRIM2_WAIT: begin
          logic quiet;
          quiet = 1'b1;
          for (int b = 0; b < BITS; b++) if (frame_word[b] < 10'd8 || frame_word[b] >= 10'd40) quiet = 1'b0;
          if (aligned != '1) next = FAIL;
          else if (quiet) begin
            next = TRIM2;
            have_previous <= 1'b0;
            have_result <= 1'b0;
            wait_cycles <= '0;
          end
        end

        // Raise the sideband and wait for the start word on every bit
        TRAINED: begin
          if (!trained_request && latest_valid) begin
            trained_request <= 1'b1;
            start_enable <= 1'b1;
            train_fast <= latest_fast;
            train_slow <= latest_slow;
            trained_code <= code;
            if (latest_fast <= latest_slow || latest_slow == 16'd0) begin
              sticky[S_RING_FAILURE] <= 1'b1;
              next = FAIL;
            end
          end
          if (data_valid) begin
            next = MISSION;
            test_lock <= '0;
          end
        end

        MISSION: begin
          // Lock the checkers after a mode change, then count
          if (test_lock != 3'd7) begin
            test_lock <= test_lock + 3'd1;
            checker_lock_hold <= 1'b1;
          end else begin
            checker_lock_hold <= 1'b0;
            checker_count_hold <= mode_sync[1] != MODE_MISSION;
          end
          if (mode_sync[1] != mode_sync[0]) test_lock <= '0;
        end

        FAIL: begin
          fail_flag <= 1'b1;
          trained_request <= 1'b0;
          start_enable <= 1'b0;
        end

        default: next = FAIL;
      endcase

      // Start the checker schedule LATENCY cycles after the first code of each sweep
      judge <= 1'b0;
      if ((state == QUIET && next == COARSE) || (state == GAP && next == FINE)) begin
        sweep_pending <= 4'(LATENCY);
        evaluate_index <= (state == QUIET) ? 6'd0 : 6'd32;
      end else if (sweep_pending != '0) begin
        sweep_pending <= sweep_pending - 4'd1;
        if (sweep_pending == 4'd1) begin
          evaluating <= 1'b1;
          evaluate_cycle <= '0;
        end
      end else if (evaluating) begin
        evaluate_cycle <= (evaluate_cycle == 5'd23) ? 5'd0 : evaluate_cycle + 5'd1;
        if (evaluate_cycle == 5'd23) begin
          judge <= 1'b1;
          judge_index <= evaluate_index;
          evaluate_index <= evaluate_index + 6'd1;
          if (evaluate_index == 6'd31 || evaluate_index == 6'd47) evaluating <= 1'b0;
        end
      end

      // Judge a code on the cycle after its count window, before the next lock clears the counts
      if (judge) begin
        for (int b = 0; b < BITS; b++) begin
          if (judge_index < 6'd32) begin
            coarse_pass[b][judge_index[4:0]] <= pass[b];
            coarse_near[b][judge_index[4:0]] <= near_pass[b];
          end else if (near_mode[b]) begin
            // Keep the longest run of clean passes among the fine codes around a near window
            if (pass[b]) begin
              logic [7:0] now_code, start_code;
              logic [4:0] length;
              now_code = near_base[b] + 8'(judge_index - 6'd32);
              start_code = fine_active[b] ? fine_first[b] : now_code;
              length = fine_active[b] ? fine_length[b] + 5'd1 : 5'd1;
              fine_active[b] <= 1'b1;
              fine_first[b] <= start_code;
              fine_length[b] <= length;
              if (length > fine_best[b]) begin
                fine_best[b] <= length;
                lower_edge[b] <= start_code;
                upper_edge[b] <= now_code;
              end
            end else begin
              fine_active[b] <= 1'b0;
            end
          end else if (judge_index < 6'd40) begin
            if (!pass[b]) lower_edge[b] <= coarse_code(window_first[b]) - 8'd7 + 8'(judge_index - 6'd32) + 8'd1;
          end else begin
            if (!pass[b] && !upper_failed[b]) begin
              upper_failed[b] <= 1'b1;
              upper_edge[b] <= coarse_code(window_last[b]) + 8'(judge_index - 6'd40) - 8'd1;
            end
          end
        end
      end

      // Keep the latest ring counts for training
      if (measure_sync[2] != measure_sync[1]) begin
        latest_fast <= count_fast;
        latest_slow <= count_slow;
        latest_valid <= 1'b1;
      end
      // Step each code towards the code whose ring period now equals that of its trained code c0 at
      // training, the period taken as linear in the code between the counts at codes 0 and 255, with
      // one count of hysteresis. With F and S the counts at codes 0 and 255 at training and f and s now,
      // the target less the present code c is A - B in units of F S (f - s), where
      //   A = f s (c0 (F - S) + 255 S) and B = F S (c (f - s) + 255 s).
      // Two shift-and-add units work side by side, A in a and B in b.
      if (state == MISSION && measure_sync[2] != measure_sync[1] && !tracking) begin
        if (count_fast <= count_slow) sticky[S_RING_FAILURE] <= 1'b1;
        else begin
          tracking <= 1'b1;
          track_index <= '0;
          now_fast <= count_fast;
          now_slow <= count_slow;
          accumulator_a <= '0;
          accumulator_b <= '0;
          track_phase <= PAIR;
          multiplicand_a <= 58'(train_fast);
          multiplicand_b <= 58'(count_fast);
          multiplier_a <= 32'(train_slow);
          multiplier_b <= 32'(count_slow);
          multiply_count <= 6'd16;
        end
      end else if (tracking) begin
        if (multiply_count != 6'd0) begin
          if (multiplier_a[0]) accumulator_a <= accumulator_a + multiplicand_a;
          if (multiplier_b[0]) accumulator_b <= accumulator_b + multiplicand_b;
          multiplicand_a <= multiplicand_a << 1;
          multiplicand_b <= multiplicand_b << 1;
          multiplier_a <= multiplier_a >> 1;
          multiplier_b <= multiplier_b >> 1;
          multiply_count <= multiply_count - 6'd1;
        end else begin
          accumulator_a <= '0;
          accumulator_b <= '0;
          case (track_phase)
            PAIR: begin
              pair_trained <= accumulator_a[31:0];
              pair_now <= accumulator_b[31:0];
              track_phase <= BOUND;
              multiplicand_a <= 58'(accumulator_a[31:0]);
              multiplier_a <= 32'(now_span);
              multiplier_b <= '0;
              multiply_count <= 6'd16;
            end
            BOUND: begin
              bound <= accumulator_a;
              track_phase <= WEIGHT;
              multiplicand_a <= 58'(span);
              multiplicand_b <= 58'(now_span);
              multiplier_a <= 32'(trained_code[track_index[2:0]]);
              multiplier_b <= 32'(track_code);
              multiply_count <= 6'd8;
            end
            WEIGHT: begin
              track_phase <= PRODUCT;
              multiplicand_a <= 58'(accumulator_a[24:0] + {1'b0, train_slow, 8'd0} - 25'(train_slow));
              multiplicand_b <= 58'(accumulator_b[24:0] + {1'b0, now_slow, 8'd0} - 25'(now_slow));
              multiplier_a <= pair_now;
              multiplier_b <= pair_trained;
              multiply_count <= 6'd32;
            end
            default: begin
              if (accumulator_a > accumulator_b + bound) begin
                if (track_code == 8'(SWEEP_TOP)) begin
                  sticky[S_RETRAIN_REQUEST] <= 1'b1;
                  retrain_event <= ~retrain_event;
                end else code[track_index[2:0]] <= track_code + 8'd1;
              end else if (accumulator_a + bound < accumulator_b) begin
                if (track_code == 8'h00) begin
                  sticky[S_RETRAIN_REQUEST] <= 1'b1;
                  retrain_event <= ~retrain_event;
                end else code[track_index[2:0]] <= track_code - 8'd1;
              end
              track_index <= track_index + 4'd1;
              if (track_index == 4'd7) tracking <= 1'b0;
              track_phase <= WEIGHT;
              multiplicand_a <= 58'(span);
              multiplicand_b <= 58'(now_span);
              multiplier_a <= 32'(trained_code[track_index[2:0] + 3'd1]);
              multiplier_b <= 32'(code[track_index[2:0] + 3'd1]);
              multiply_count <= 6'd8;
            end
          endcase
        end
      end

      // Note a stopped strobe line. Outside the sweep its bit has no decisions, so start again.
      if (strobe_running != '1 && state != IDLE && state != FAIL) begin
        sticky[S_STROBE_STOPPED] <= 1'b1;
        if (state != COARSE && state != GAP && state != FINE && state != PLACE) next = FAIL;
      end

      if (clear_sync[2] != clear_sync[1]) sticky <= '0;
      if (!run_sync[1] && state != IDLE) next = IDLE;
      if (next != state) state_change <= ~state_change;
      state <= next;
    end
  end

  // Drive the trims: the search code while searching, else the final codes
  logic [4*BITS-1:0][7:0] trim_drive;
  always_comb begin
    for (int i = 0; i < 4 * BITS; i++)
      trim_drive[i] = (state == TRIM || state == TRIM2) ? search_code[i] ^ 8'h80 : final_trim[i];
  end
  // The trim override holds static register values, so it drives the trims directly
  assign trim = trim_override ? trim_value : trim_drive;

  // Retime each code into its bit's clock: load only two equal samples, so every bit moves on one edge.
  // While the bit's clock is stopped the line takes the code directly, because no edge is in flight
  // then and a retimed code would stay frozen. The retimed register has taken the same code three bit
  // clocks after the line starts, well before the monitor counts eight moves and switches back.
  for (genvar b = 0; b < BITS; b++) begin : g_retime
    logic [1:0] bit_reset_sync;
    logic [7:0] source;
    logic [1:0][7:0] sample;
    logic [7:0] retimed;
    assign source = strobe_override ? strobe_value[b] : code[b];
    assign strobe_code[b] = strobe_running[b] ? retimed : source;
    always_ff @(posedge bit_clk[b] or negedge rst_n) begin
      if (!rst_n) bit_reset_sync <= 2'b00;
      else bit_reset_sync <= {bit_reset_sync[0], 1'b1};
    end
    always_ff @(posedge bit_clk[b] or negedge bit_reset_sync[1]) begin
      if (!bit_reset_sync[1]) begin
        sample <= '0;
        retimed <= '0;
      end else begin
        sample <= {sample[0], source};
        if (sample[1] == sample[0]) retimed <= sample[1];
      end
    end
  end

  // Sequencer status and the views for the registers, published every 64 cycles
  logic [5:0] publish_count;
  logic publish_toggle;
  logic [BITS-1:0][15:0] error_publish;
  logic [4*BITS-1:0][7:0] trim_publish;
  logic [BITS-1:0][7:0] strobe_publish;
  logic [2:0] publish_sync;

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      publish_count <= '0;
      publish_toggle <= 1'b0;
      error_publish <= '0;
      trim_publish <= '0;
      strobe_publish <= '0;
    end else begin
      publish_count <= publish_count + 6'd1;
      if (publish_count == 6'd0) begin
        publish_toggle <= ~publish_toggle;
        error_publish <= errors;
        trim_publish <= trim;
        strobe_publish <= code;
      end
    end
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      publish_sync <= '0;
      error_view <= '0;
      trim_view <= '0;
      strobe_view <= '0;
    end else begin
      publish_sync <= {publish_sync[1:0], publish_toggle};
      if (publish_sync[2] != publish_sync[1]) begin
        error_view <= error_publish;
        trim_view <= trim_publish;
        strobe_view <= strobe_publish;
      end
    end
  end

  logic [1:0] mission_sync;
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) mission_sync <= '0;
    else mission_sync <= {mission_sync[0], state == MISSION};
  end

  always_comb begin
    status = ref_status | sticky_sync[1];
    status[S_TRAINED] = trained;
    status[S_MISSION] = mission_sync[1] && trained;
  end

  // Sweep schedule: lock 2 words, then count 10
  assign checker_lock = evaluating ? evaluate_cycle < 5'd4 : checker_lock_hold;
  assign checker_count = evaluating ? evaluate_cycle >= 5'd4 : checker_count_hold;

  assign long_sequence = mode_sync[1] == MODE_PRBS15 && state == MISSION;

endmodule
