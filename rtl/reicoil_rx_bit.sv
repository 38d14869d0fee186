// Reicoil receive path of one bit

module reicoil_rx_bit
  import reicoil_pkg::*;
(
  // Bit side, the lane's own 200 MHz clock
  input  logic             bit_clk,
  input  logic [7:0]       set,
  input  logic [7:0]       reset_n,

  // Common receive clock
  input  logic             clk,
  input  logic             rst_n,
  input  logic             restart,        // reload the read pointer, drop alignment
  input  logic             word_phase,     // high on the second cycle of each word
  input  logic             long_sequence,
  input  logic             checker_lock,   // load the checker from the stream
  input  logic             checker_count,  // count errors and decisions
  input  logic             align_enable,
  input  logic             start_enable,
  output logic [7:0]       decide_set,     // decisions of the last group, UI 0 first
  output logic [7:0]       decide_reset,
  output logic [15:0]      errors,
  output logic [7:0]       set_count,
  output logic [7:0]       reset_count,
  output logic             aligned,
  output logic [3:0]       shift,
  output logic [9:0]       frame_word,
  output logic             started,
  output logic [15:0]      word,
  output logic             strobe_running  // the bit's own clock toggles
);

  logic [1:0] bit_reset_sync;
  logic [1:0] write_pointer;
  logic [1:0] write_gray;
  logic [15:0] buffer [4];
  logic [1:0][1:0] gray_sync;
  logic [1:0] read_pointer;
  logic [1:0] gray_seen;
  logic [1:0] quiet_cycles;
  logic [2:0] moving_cycles;
  logic [2:0] settle;
  logic [7:0] level;
  logic held;
  logic [31:0] history;
  logic [14:0] checker_state;
  logic [15:0] match;
  logic [2:0] align_run;
  logic [3:0] align_shift;

  // Write each group into the buffer on the bit's own clock
  always_ff @(posedge bit_clk or negedge rst_n) begin
    if (!rst_n) bit_reset_sync <= 2'b00;
    else bit_reset_sync <= {bit_reset_sync[0], 1'b1};
  end

  always_ff @(posedge bit_clk or negedge bit_reset_sync[1]) begin
    if (!bit_reset_sync[1]) begin
      write_pointer <= '0;
      for (int i = 0; i < 4; i++) buffer[i] <= '0;
    end else begin
      buffer[write_pointer] <= {~reset_n, set};
      write_pointer <= write_pointer + 2'd1;
    end
  end
  assign write_gray = write_pointer ^ (write_pointer >> 1);

  // Bring the write pointer over in Gray code
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) gray_sync <= '0;
    else gray_sync <= {gray_sync[0], write_gray};
  end

  // Watch the bit's clock through the synchronised write pointer, which moves on every bit clock: four
  // equal samples stop it, eight moves start it again
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_seen <= '0;
      quiet_cycles <= '0;
      moving_cycles <= '0;
      strobe_running <= 1'b0;
    end else begin
      gray_seen <= gray_sync[1];
      if (gray_sync[1] == gray_seen) begin
        if (quiet_cycles != 2'd3) quiet_cycles <= quiet_cycles + 2'd1;
        else begin
          moving_cycles <= '0;
          strobe_running <= 1'b0;
        end
      end else begin
        quiet_cycles <= '0;
        if (moving_cycles != 3'd7) moving_cycles <= moving_cycles + 3'd1;
        else strobe_running <= 1'b1;
      end
    end
  end

  // Start reading at the synchronised write pointer, two entries behind the writer, then run
  // freely at the same rate because both clocks come from the restored clock. Start again after the
  // bit's clock has stopped, because the writer then lost its place.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      settle <= '0;
      read_pointer <= '0;
    end else if (restart || !strobe_running) begin
      settle <= '0;
    end else if (settle != 3'd7) begin
      settle <= settle + 3'd1;
      read_pointer <= {gray_sync[1][1], gray_sync[1][1] ^ gray_sync[1][0]};
    end else begin
      read_pointer <= read_pointer + 2'd1;
    end
  end

  // Read the decisions, both only while the buffer runs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      decide_set <= '0;
      decide_reset <= '0;
    end else if (settle != 3'd7) begin
      decide_set <= '0;
      decide_reset <= '0;
    end else begin
      {decide_reset, decide_set} <= buffer[read_pointer];
    end
  end

  // Rebuild the level: set gives 1, reset gives 0, neither or both hold
  always_comb begin
    logic last;
    last = held;
    for (int k = 0; k < 8; k++) begin
      if (decide_set[k] && !decide_reset[k]) last = 1'b1;
      else if (decide_reset[k] && !decide_set[k]) last = 1'b0;
      level[k] = last;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held <= 1'b0;
      history <= '0;
    end else begin
      held <= level[7];
      history <= {level, history[31:8]};
    end
  end

  // Check the rebuilt stream: load while locking, then run the generator; hold while idle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      checker_state <= '0;
      errors <= '0;
      set_count <= '0;
      reset_count <= '0;
    end else if (checker_lock || checker_count) begin
      logic [14:0] s;
      logic [3:0] error_bits;
      logic [3:0] set_bits;
      logic [3:0] reset_bits;
      s = checker_state;
      error_bits = '0;
      set_bits = '0;
      reset_bits = '0;
      for (int k = 0; k < 8; k++) begin
        logic predicted, dead;
        predicted = long_sequence ? s[14] ^ s[13] : s[6] ^ s[5];
        dead = long_sequence ? s == 15'd0 : s[6:0] == 7'd0;
        if (!checker_lock && (predicted != level[k] || dead)) error_bits = error_bits + 4'd1;
        s = {s[13:0], checker_lock ? level[k] : predicted};
        set_bits = set_bits + {3'd0, decide_set[k]};
        reset_bits = reset_bits + {3'd0, decide_reset[k]};
      end
      checker_state <= s;
      if (checker_lock) begin
        errors <= '0;
        set_count <= '0;
        reset_count <= '0;
      end else begin
        errors <= (errors > 16'hffff - 16'(error_bits)) ? 16'hffff : errors + 16'(error_bits);
        set_count <= (set_count > 8'hff - 8'(set_bits)) ? 8'hff : set_count + 8'(set_bits);
        reset_count <= (reset_count > 8'hff - 8'(reset_bits)) ? 8'hff : reset_count + 8'(reset_bits);
      end
    end
  end

  // Look for the alignment word at every shift on each word boundary
  always_comb begin
    match = '0;
    if (align_enable && !aligned)
      for (int s = 0; s < 16; s++) match[s] = history[s +: 16] == ALIGN_WORD;
  end

  // Fix the shift after four matches at one shift, and frame word 0 where they end
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      align_run <= '0;
      align_shift <= '0;
      aligned <= 1'b0;
      shift <= '0;
      frame_word <= '0;
    end else if (restart || !align_enable) begin
      align_run <= '0;
      aligned <= 1'b0;
    end else if (word_phase) begin
      if (aligned) begin
        frame_word <= frame_word + 10'd1;
      end else if (match[align_shift] && align_run != 3'd0) begin
        if (align_run != 3'd7) align_run <= align_run + 3'd1;
      end else if (align_run >= 3'd4) begin
        aligned <= 1'b1;
        shift <= align_shift;
        frame_word <= 10'd1;
      end else begin
        align_run <= '0;
        for (int s = 15; s >= 0; s--) begin
          if (match[s]) begin
            align_shift <= 4'(s);
            align_run <= 3'd1;
          end
        end
      end
    end
  end

  // Take the word at the fixed shift
  assign word = history[shift +: 16];

  // Watch for the start word at frame word 0
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) started <= 1'b0;
    else if (restart || !start_enable || !aligned) started <= 1'b0;
    else if (word_phase && frame_word == 10'd0 && word == START_WORD) started <= 1'b1;
  end

endmodule
