// Reicoil transmitting die logic

module reicoil_tx_die
  import reicoil_pkg::*;
(
  input  logic                  clk,            // 200 MHz transmit clock
  input  logic                  ref_clk,
  input  logic                  rst_n,
  input  logic [7:0]            address,
  input  logic [15:0]           write_data,
  input  logic                  write,
  output logic [15:0]           read_data,
  input  logic                  trained,
  input  logic [BITS-1:0][15:0] data,
  output logic                  data_taken,
  output logic [BITS-1:0][7:0]  lane,
  output logic [BITS:0][9:0]    taps,
  output logic                  clock_enable
);

  logic [1:0] mode;
  logic [1:0][1:0] mode_sync;
  logic in_mission;
  logic in_training;
  logic [1:0][1:0] state_sync;

  reicoil_regs u_regs (
    .clk             (ref_clk),
    .rst_n           (rst_n),
    .address         (address),
    .write_data      (write_data),
    .write           (write),
    .read_data       (read_data),
    .auto_retrain    (),
    .mode            (mode),
    .trim_override   (),
    .strobe_override (),
    .retrain         (),
    .status_clear    (),
    .threshold       (),
    .spread          (),
    .ring_window     (),
    .taps            (taps),
    .trim_value      (),
    .strobe_value    (),
    .status          ({12'd0, state_sync[1]}),
    .error_view      ('0),
    .trim_view       ('0),
    .strobe_view     ('0)
  );

  // Bring the mode over; it is changed only while the link is idle or between tests
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode_sync <= '0;
    end else begin
      mode_sync <= {mode_sync[0], mode};
    end
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) state_sync <= '0;
    else state_sync <= {state_sync[0], {in_mission, in_training}};
  end

  reicoil_tx u_tx (
    .clk          (clk),
    .rst_n        (rst_n),
    .trained      (trained),
    .mode         (mode_sync[1]),
    .data         (data),
    .data_taken   (data_taken),
    .lane         (lane),
    .clock_enable (clock_enable),
    .in_mission   (in_mission),
    .in_training  (in_training)
  );

endmodule
