// Reicoil receiving die logic

module reicoil_rx_die
  import reicoil_pkg::*;
(
  input  logic                   clk,            // restored clock divided by four
  input  logic                   ref_clk,
  input  logic                   ring_clk,
  input  logic                   rst_n,
  input  logic [7:0]             address,
  input  logic [15:0]            write_data,
  input  logic                   write,
  output logic [15:0]            read_data,

  // Lanes
  input  logic [BITS-1:0]        bit_clk,
  input  logic [BITS-1:0][7:0]   set,
  input  logic [BITS-1:0][7:0]   reset_n,
  output logic [4*BITS-1:0][7:0] trim,
  output logic [BITS-1:0][7:0]   strobe_code,
  output logic                   ring_enable,
  output logic [7:0]             ring_code,

  // Link
  output logic                   trained,
  output logic [BITS-1:0][15:0]  data,
  output logic                   data_valid
);

  logic restart;
  logic word_phase;
  logic long_sequence;
  logic checker_lock;
  logic checker_count;
  logic align_enable;
  logic start_enable;
  logic [BITS-1:0][7:0] decide_set;
  logic [BITS-1:0][7:0] decide_reset;
  logic [BITS-1:0][15:0] errors;
  logic [BITS-1:0][7:0] set_count;
  logic [BITS-1:0][7:0] reset_count;
  logic [BITS-1:0] aligned;
  logic [BITS-1:0][9:0] frame_word;
  logic [BITS-1:0] started;
  logic [BITS-1:0] strobe_running;

  logic auto_retrain;
  logic [1:0] mode;
  logic trim_override;
  logic strobe_override;
  logic retrain;
  logic status_clear;
  logic [7:0] threshold;
  logic [7:0] spread;
  logic [11:0] ring_window;
  logic [4*BITS-1:0][7:0] trim_value;
  logic [BITS-1:0][7:0] strobe_value;
  logic [13:0] status;
  logic [BITS-1:0][15:0] error_view;
  logic [4*BITS-1:0][7:0] trim_view;
  logic [BITS-1:0][7:0] strobe_view;

  reicoil_regs u_regs (
    .clk             (ref_clk),
    .rst_n           (rst_n),
    .address         (address),
    .write_data      (write_data),
    .write           (write),
    .read_data       (read_data),
    .auto_retrain    (auto_retrain),
    .mode            (mode),
    .trim_override   (trim_override),
    .strobe_override (strobe_override),
    .retrain         (retrain),
    .status_clear    (status_clear),
    .threshold       (threshold),
    .spread          (spread),
    .ring_window     (ring_window),
    .taps            (),
    .trim_value      (trim_value),
    .strobe_value    (strobe_value),
    .status          (status),
    .error_view      (error_view),
    .trim_view       (trim_view),
    .strobe_view     (strobe_view)
  );

  reicoil_rx u_rx (
    .clk           (clk),
    .rst_n         (rst_n),
    .bit_clk       (bit_clk),
    .set           (set),
    .reset_n       (reset_n),
    .restart       (restart),
    .word_phase    (word_phase),
    .long_sequence (long_sequence),
    .checker_lock  (checker_lock),
    .checker_count (checker_count),
    .align_enable  (align_enable),
    .start_enable  (start_enable),
    .decide_set    (decide_set),
    .decide_reset  (decide_reset),
    .errors        (errors),
    .set_count     (set_count),
    .reset_count   (reset_count),
    .aligned       (aligned),
    .frame_word    (frame_word),
    .started       (started),
    .data          (data),
    .data_valid    (data_valid),
    .strobe_running (strobe_running)
  );

  reicoil_cal u_cal (
    .clk             (clk),
    .ref_clk         (ref_clk),
    .ring_clk        (ring_clk),
    .rst_n           (rst_n),
    .bit_clk         (bit_clk),
    .decide_set      (decide_set),
    .decide_reset    (decide_reset),
    .errors          (errors),
    .set_count       (set_count),
    .reset_count     (reset_count),
    .aligned         (aligned),
    .frame_word      (frame_word),
    .started         (started),
    .data_valid      (data_valid),
    .strobe_running  (strobe_running),
    .restart         (restart),
    .word_phase      (word_phase),
    .long_sequence   (long_sequence),
    .checker_lock    (checker_lock),
    .checker_count   (checker_count),
    .align_enable    (align_enable),
    .start_enable    (start_enable),
    .trim            (trim),
    .strobe_code     (strobe_code),
    .ring_enable     (ring_enable),
    .ring_code       (ring_code),
    .threshold       (threshold),
    .spread          (spread),
    .ring_window     (ring_window),
    .mode            (mode),
    .auto_retrain    (auto_retrain),
    .retrain         (retrain),
    .status_clear    (status_clear),
    .trim_override   (trim_override),
    .trim_value      (trim_value),
    .strobe_override (strobe_override),
    .strobe_value    (strobe_value),
    .trained         (trained),
    .status          (status),
    .error_view      (error_view),
    .trim_view       (trim_view),
    .strobe_view     (strobe_view)
  );

endmodule
