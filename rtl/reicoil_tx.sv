// Reicoil transmit logic

module reicoil_tx
  import reicoil_pkg::*;
(
  input  logic                   clk,            // 200 MHz transmit clock
  input  logic                   rst_n,
  input  logic                   trained,        // sideband from the receiver, asynchronous
  input  logic [1:0]             mode,
  input  logic [BITS-1:0][15:0]  data,
  output logic                   data_taken,     // data is taken on this cycle
  output logic [BITS-1:0][7:0]   lane,           // tx_lane inputs d0..d7 of each bit
  output logic                   clock_enable,   // forwarded clock lane on
  output logic                   in_mission,
  output logic                   in_training
);

  // Hold after reset: clock lane off for 64 words, first frame after 200 words
  localparam int CLOCK_OFF_WORDS = 64;
  localparam int HOLD_WORDS = 200;

  typedef enum logic [1:0] {HOLD, FRAME, START, MISSION} state_t;

  state_t state;
  logic [1:0] reset_sync;
  logic tx_rst_n;
  logic [1:0] trained_sync;
  logic trained_seen_low;
  logic half;
  logic [9:0] word_count;
  logic [BITS-1:0][15:0] word;
  logic [BITS-1:0][14:0] generator;
  logic [BITS-1:0][15:0] prbs_word;
  logic [BITS-1:0][14:0] generator_next;
  logic long_sequence;
  logic accept;

  // Synchronise reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  assign tx_rst_n = reset_sync[1];

  // Synchronise the sideband. Reset it high, so that trained counts as seen low only from a sample taken
  // after reset. A low reset value would let a sideband still high from the last link be accepted.
  always_ff @(posedge clk or negedge tx_rst_n) begin
    if (!tx_rst_n) trained_sync <= 2'b11;
    else trained_sync <= {trained_sync[0], trained};
  end

  // Accept trained only after it was seen low
  always_ff @(posedge clk or negedge tx_rst_n) begin
    if (!tx_rst_n) trained_seen_low <= 1'b0;
    else if (!trained_sync[1]) trained_seen_low <= 1'b1;
  end
  assign accept = trained_sync[1] && trained_seen_low;

  // Generate sixteen bits a word, PRBS15 only in its test mode
  assign long_sequence = (state == START || state == MISSION) && (mode == MODE_PRBS15);
  always_comb begin
    for (int b = 0; b < BITS; b++) begin
      logic [14:0] s;
      logic [15:0] bits;
      s = generator[b];
      for (int i = 0; i < 16; i++) begin
        s = {s[13:0], long_sequence ? s[14] ^ s[13] : s[6] ^ s[5]};
        bits[i] = s[0];
      end
      prbs_word[b] = bits;
      generator_next[b] = s;
    end
  end

  // Sequence the frames, the start word and mission
  always_ff @(posedge clk or negedge tx_rst_n) begin
    if (!tx_rst_n) begin
      state <= HOLD;
      half <= 1'b0;
      word_count <= '0;
      word <= '0;
      for (int b = 0; b < BITS; b++) generator[b] <= 15'h1 + 15'(b * 9);
    end else begin
      half <= ~half;
      if (half) begin
        word_count <= word_count + 10'd1;
        case (state)
          HOLD: begin
            word <= '0;
            if (word_count == 10'(HOLD_WORDS - 1)) begin
              state <= FRAME;
              word_count <= '0;
            end
          end
          FRAME: begin
            if (word_count == 10'(FRAME_WORDS - 1) && accept) begin
              state <= START;
              for (int b = 0; b < BITS; b++) word[b] <= START_WORD;
            end else if (word_count >= 10'(QUIET_END - 1) && word_count < 10'(PRBS_END - 1)) begin
              word <= prbs_word;
              generator <= generator_next;
            end else if (word_count >= 10'(PRBS_END - 1) && word_count != 10'(FRAME_WORDS - 1)) begin
              for (int b = 0; b < BITS; b++) word[b] <= ALIGN_WORD;
            end else begin
              word <= '0;
            end
          end
          START, MISSION: begin
            if (!trained_sync[1]) begin
              state <= FRAME;
              word_count <= '0;
              word <= '0;
            end else begin
              state <= MISSION;
              if (mode == MODE_MISSION) word <= data;
              else begin
                word <= prbs_word;
                generator <= generator_next;
              end
            end
          end
          default: state <= HOLD;
        endcase
      end
    end
  end

  // Hand the data port's word over on the cycle it is taken
  assign data_taken = half && (state == START || state == MISSION) && trained_sync[1] && mode == MODE_MISSION;

  // Order the eight UIs for the mux tree, which sends d0 d4 d2 d6 d1 d5 d3 d7
  always_comb begin
    for (int b = 0; b < BITS; b++) begin
      logic [15:0] current;
      logic [7:0] slots;
      current = word[b];
      slots = half ? current[15:8] : current[7:0];
      lane[b] = {slots[7], slots[3], slots[5], slots[1], slots[6], slots[2], slots[4], slots[0]};
    end
  end

  assign clock_enable = !(state == HOLD && word_count < 10'(CLOCK_OFF_WORDS));
  assign in_mission = state == MISSION;
  assign in_training = state == FRAME;

endmodule
