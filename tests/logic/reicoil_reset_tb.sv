// Reicoil reset test: no unknown output during and after reset

`timescale 1ps/1ps

module reicoil_reset_tb;
  import reicoil_pkg::*;

  logic tx_clk = 1'b0;
  logic rx_clk = 1'b0;
  logic ref_clk = 1'b0;
  logic ring_clk = 1'b0;
  logic [BITS-1:0] bit_clk = '0;
  logic run_lanes = 1'b0;
  logic rst_n;
  integer unknowns = 0;

  always #2500 tx_clk = ~tx_clk;
  always #10003 ref_clk = ~ref_clk;
  always #5000 ring_clk = ~ring_clk;
  always #2500 if (run_lanes) rx_clk = ~rx_clk;
  always @(rx_clk) bit_clk <= #700 {BITS{rx_clk}};

  logic [15:0] tx_read_data, rx_read_data;
  logic [7:0] address = '0;
  logic trained;
  logic data_taken;
  logic [BITS-1:0][7:0] lane;
  logic [BITS:0][9:0] taps;
  logic clock_enable;
  logic [4*BITS-1:0][7:0] trim;
  logic [BITS-1:0][7:0] strobe_code;
  logic ring_enable;
  logic [7:0] ring_code;
  logic [BITS-1:0][15:0] data;
  logic data_valid;

  reicoil_tx_die u_tx_die (
    .clk (tx_clk), .ref_clk (ref_clk), .rst_n (rst_n), .address (address), .write_data ('0), .write (1'b0),
    .read_data (tx_read_data), .trained (trained), .data ('0), .data_taken (data_taken), .lane (lane),
    .taps (taps), .clock_enable (clock_enable)
  );

  reicoil_rx_die u_rx_die (
    .clk (rx_clk), .ref_clk (ref_clk), .ring_clk (ring_clk), .rst_n (rst_n), .address (address),
    .write_data ('0), .write (1'b0), .read_data (rx_read_data), .bit_clk (bit_clk), .set ('0),
    .reset_n ('1), .trim (trim), .strobe_code (strobe_code), .ring_enable (ring_enable),
    .ring_code (ring_code), .trained (trained), .data (data), .data_valid (data_valid)
  );

  // Count unknown bits on every output of both dies
  task automatic count(input string moment);
    logic [2047:0] outputs;
    integer found;
    outputs = {tx_read_data, rx_read_data, trained, data_taken, lane, taps, clock_enable, trim, strobe_code,
               ring_enable, ring_code, data, data_valid};
    found = 0;
    for (int i = 0; i < 1 + 16 + 16 + 1 + 1 + 64 + 90 + 1 + 256 + 64 + 1 + 8 + 128; i++)
      if ($isunknown(outputs[i])) found++;
    $display("reset: %0d unknown output bits %s", found, moment);
    unknowns = unknowns + found;
  endtask

  initial begin
    rst_n = 1'b0;

    // In reset with the receive clocks stopped
    #200000;
    count("in reset, receive clocks stopped");

    // In reset with every clock running
    run_lanes = 1'b1;
    #200000;
    count("in reset, every clock running");

    // After reset, reading every register
    rst_n = 1'b1;
    #2000000;
    for (int a = 0; a < 256; a++) begin
      address = 8'(a);
      #1000;
      if ($isunknown(tx_read_data) || $isunknown(rx_read_data)) begin
        $display("reset: register %h reads unknown", a);
        unknowns++;
      end
    end
    count("2 us after reset");

    // After the receive clocks stop again
    run_lanes = 1'b0;
    #2000000;
    count("2 us after the receive clocks stopped");
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
