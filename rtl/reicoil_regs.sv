// Reicoil register block

module reicoil_regs
  import reicoil_pkg::*;
(
  input  logic                   clk,            // reference clock
  input  logic                   rst_n,
  input  logic [7:0]             address,
  input  logic [15:0]            write_data,
  input  logic                   write,
  output logic [15:0]            read_data,

  // Control
  output logic                   auto_retrain,
  output logic [1:0]             mode,
  output logic                   trim_override,
  output logic                   strobe_override,
  output logic                   retrain,
  output logic                   status_clear,
  output logic [7:0]             threshold,
  output logic [7:0]             spread,
  output logic [11:0]            ring_window,
  output logic [BITS:0][9:0]     taps,           // per lane {tap2, tap1}, each sign and size; lane 8 is the clock
  output logic [4*BITS-1:0][7:0] trim_value,
  output logic [BITS-1:0][7:0]   strobe_value,

  // Views
  input  logic [13:0]            status,
  input  logic [BITS-1:0][15:0]  error_view,
  input  logic [4*BITS-1:0][7:0] trim_view,
  input  logic [BITS-1:0][7:0]   strobe_view
);

  // Tap defaults, {tap2, tap1} as sign and size, the same pair as the model's: both off
  localparam logic [9:0] TAP_DEFAULT = {5'b0_0000, 5'b0_0000};

  logic [1:0] reset_sync;
  logic regs_rst_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  assign regs_rst_n = reset_sync[1];

  // Write
  always_ff @(posedge clk or negedge regs_rst_n) begin
    if (!regs_rst_n) begin
      auto_retrain <= 1'b0;
      mode <= MODE_MISSION;
      trim_override <= 1'b0;
      strobe_override <= 1'b0;
      retrain <= 1'b0;
      status_clear <= 1'b0;
      threshold <= THRESHOLD_RESET;
      spread <= 8'd16;
      ring_window <= 12'd256;
      for (int lane = 0; lane < BITS; lane++) taps[lane] <= TAP_DEFAULT;
      taps[BITS] <= '0;
      trim_value <= '0;
      strobe_value <= '0;
    end else begin
      retrain <= 1'b0;
      status_clear <= 1'b0;
      if (write) begin
        if (address == 8'h00) {strobe_override, trim_override, mode, auto_retrain} <= write_data[4:0];
        if (address == 8'h01) {status_clear, retrain} <= write_data[1:0];
        if (address == 8'h03) threshold <= write_data[7:0];
        if (address == 8'h04) spread <= write_data[7:0];
        if (address == 8'h05) ring_window <= write_data[11:0];
        for (int lane = 0; lane <= BITS; lane++)
          if (address == 8'h08 + 8'(lane)) taps[lane] <= write_data[9:0];
        for (int i = 0; i < 4 * BITS; i++)
          if (address == 8'h20 + 8'(i)) trim_value[i] <= write_data[7:0];
        for (int b = 0; b < BITS; b++)
          if (address == 8'h40 + 8'(b)) strobe_value[b] <= write_data[7:0];
      end
    end
  end

  // Read: codes and counters as in use
  always_comb begin
    read_data = '0;
    case (address)
      8'h00: read_data = {11'd0, strobe_override, trim_override, mode, auto_retrain};
      8'h02: read_data = {2'd0, status};
      8'h03: read_data = {8'd0, threshold};
      8'h04: read_data = {8'd0, spread};
      8'h05: read_data = {4'd0, ring_window};
      default: ;
    endcase
    for (int lane = 0; lane <= BITS; lane++)
      if (address == 8'h08 + 8'(lane)) read_data = {6'd0, taps[lane]};
    for (int i = 0; i < 4 * BITS; i++)
      if (address == 8'h20 + 8'(i)) read_data = {8'd0, trim_view[i]};
    for (int b = 0; b < BITS; b++) begin
      if (address == 8'h40 + 8'(b)) read_data = {8'd0, strobe_view[b]};
      if (address == 8'h50 + 8'(b)) read_data = error_view[b];
    end
  end

endmodule
