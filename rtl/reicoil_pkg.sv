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

  // Top code of the strobe sweep, the highest code at which every strobe line passes edges at ss, 1.71 V
  // and -40 C. The coarse sweep steps by (SWEEP_TOP + 1) / 32 codes, which must be at least 7, so that the
  // fine codes around a window stay between its coarse neighbours.
  localparam int SWEEP_TOP = 255;

  // Threshold code out of reset: 25 mV at tt with the StrongARM's trim LSB of 1.35 mV at tt (offset bench).
  // The lane bench reads this line for the code that the model and its own comparators take.
  localparam logic [7:0] THRESHOLD_RESET = 8'd18;

  // Test modes
  localparam logic [1:0] MODE_MISSION = 2'd0;
  localparam logic [1:0] MODE_PRBS7 = 2'd1;
  localparam logic [1:0] MODE_PRBS15 = 2'd2;

  // PRBS7 is x^7 + x^6 + 1 and PRBS15 is x^15 + x^14 + 1. Their states keep the newest bit in position 0,
  // and the next bit of either is the XOR of the two taps, written inline where used.

endpackage
