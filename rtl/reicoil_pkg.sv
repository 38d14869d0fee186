// Reicoil shared constants

package reicoil_pkg;

  localparam int BITS = 8;

  // Training frame in words
  localparam int FRAME_WORDS = 1024;
  localparam int QUIET_END = 192;
  localparam int PRBS_END = 960;

  // Alignment word: runs of eight ones and eight zeros, which PRBS7 never holds
  localparam logic [15:0] ALIGN_WORD = 16'h00ff;
  localparam logic [15:0] START_WORD = 16'ha5c3;

  // Test modes
  localparam logic [1:0] MODE_MISSION = 2'd0;
  localparam logic [1:0] MODE_PRBS7 = 2'd1;
  localparam logic [1:0] MODE_PRBS15 = 2'd2;

  // PRBS7 is x^7 + x^6 + 1 and PRBS15 is x^15 + x^14 + 1. Their states keep the newest bit in position 0,
  // and the next bit of either is the XOR of the two taps, written inline where used.

endpackage
