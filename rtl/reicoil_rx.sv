// Reicoil receive logic, eight bits

module reicoil_rx
  import reicoil_pkg::*;
(
  input  logic                  clk,            // common receive clock, restored clock divided by four
  input  logic                  rst_n,
  input  logic [BITS-1:0]       bit_clk,
  input  logic [BITS-1:0][7:0]  set,
  input  logic [BITS-1:0][7:0]  reset_n,

  input  logic                  restart,
  input  logic                  word_phase,
  input  logic                  long_sequence,
  input  logic                  checker_lock,
  input  logic                  checker_count,
  input  logic                  align_enable,
  input  logic                  start_enable,

  output logic [BITS-1:0][7:0]  decide_set,
  output logic [BITS-1:0][7:0]  decide_reset,
  output logic [BITS-1:0][15:0] errors,
  output logic [BITS-1:0][7:0]  set_count,
  output logic [BITS-1:0][7:0]  reset_count,
  output logic [BITS-1:0]       aligned,
  output logic [BITS-1:0][9:0]  frame_word,
  output logic [BITS-1:0]       started,
  output logic [BITS-1:0][15:0] data,
  output logic                  data_valid,
  output logic [BITS-1:0]       strobe_running
);

  logic [BITS-1:0][3:0] shift;
  logic [BITS-1:0][15:0] word;
  logic [BITS-1:0][63:0] delay_line;
  logic [BITS-1:0][1:0] received;
  logic [BITS-1:0][1:0] delay;
  logic deskewed;

  // Bits
  for (genvar b = 0; b < BITS; b++) begin : g_bit
    reicoil_rx_bit u_bit (
      .bit_clk       (bit_clk[b]),
      .set           (set[b]),
      .reset_n       (reset_n[b]),
      .clk           (clk),
      .rst_n         (rst_n),
      .restart       (restart),
      .word_phase    (word_phase),
      .long_sequence (long_sequence),
      .checker_lock  (checker_lock),
      .checker_count (checker_count),
      .align_enable  (align_enable),
      .start_enable  (start_enable),
      .decide_set    (decide_set[b]),
      .decide_reset  (decide_reset[b]),
      .errors        (errors[b]),
      .set_count     (set_count[b]),
      .reset_count   (reset_count[b]),
      .aligned       (aligned[b]),
      .shift         (shift[b]),
      .frame_word    (frame_word[b]),
      .started       (started[b]),
      .word          (word[b]),
      .strobe_running (strobe_running[b])
    );
  end

  // Delay each bit's words after its start word by the whole words it leads the last bit
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delay_line <= '0;
      received <= '0;
      delay <= '0;
      deskewed <= 1'b0;
      data_valid <= 1'b0;
    end else if (restart || !start_enable) begin
      received <= '0;
      deskewed <= 1'b0;
      data_valid <= 1'b0;
    end else if (word_phase) begin
      logic all_received;
      logic [63:0] line;
      all_received = 1'b1;
      for (int b = 0; b < BITS; b++) begin
        line = delay_line[b];
        delay_line[b] <= {line[47:0], word[b]};
        if (!started[b]) all_received = 1'b0;
        else if (received[b] != 2'd3) received[b] <= received[b] + 2'd1;
      end
      if (!deskewed && all_received) begin
        deskewed <= 1'b1;
        for (int b = 0; b < BITS; b++) delay[b] <= received[b];
      end
      data_valid <= deskewed || all_received;
    end else begin
      data_valid <= 1'b0;
    end
  end

  always_comb begin
    for (int b = 0; b < BITS; b++) begin
      logic [63:0] line;
      line = delay_line[b];
      data[b] = line[16 * delay[b] +: 16];
    end
  end

endmodule
