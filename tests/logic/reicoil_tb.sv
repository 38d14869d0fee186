// Reicoil logic testbench around a behavioural front end

`timescale 1ps/1ps

module reicoil_tb;
  import reicoil_pkg::*;

  // ---------------------------------------------------------------------------------------------
  // Front end, read from a file

  localparam int MAX_SAMPLES = 4096;

  string corner_name;
  int ui_ps, step_ps, pulse_n, toggle_n, strobe0_ps, pair_skew_ps, noise_uv, kickback_uv, trim_lsb_uv;
  integer trim_min, trim_max, threshold_code, ring0_ps, ring255_ps;
  integer pulse_uv [0:MAX_SAMPLES-1];
  integer fall_uv [0:MAX_SAMPLES-1];
  integer pair_rise_uv [0:MAX_SAMPLES-1];
  integer pair_fall_uv [0:MAX_SAMPLES-1];
  integer xtalk_uv [0:MAX_SAMPLES-1];
  integer toggle_uv [0:MAX_SAMPLES-1];
  integer delay_ps [0:255];
  int offset_uv [0:31];
  integer bench_errors;

  // Refuse the run once: Verilator carries on past $finish until the process waits, so later
  // refusals print nothing and the run stops at its next wait
  bit refused = 0;
  function automatic void refuse(input string message, input string verdict);
    if (!refused) begin
      $display("%s", message);
      $display("status failed %s", verdict);
      $finish;
    end
    refused = 1;
  endfunction

  // Read one integer or stop the run
  function automatic integer read_value(input integer handle, input string key);
    integer value, count;
    count = $fscanf(handle, "%d", value);
    if (count != 1) begin
      refuse($sformatf("bench: front end: key %s has a missing or garbled value", key), "frontend");
    end
    return value;
  endfunction

  task automatic read_frontend(input string path);
    integer handle, count, value;
    string key, rest;
    bit [21:0] seen;
    handle = $fopen(path, "r");
    if (handle == 0) begin
      refuse($sformatf("bench: front end: cannot open %s", path), "frontend");
    end
    seen = '0;
    forever begin
      count = $fscanf(handle, "%s", key);
      if (count != 1) break;
      if (key.substr(0, 0) == "#") begin
        count = $fgets(rest, handle);
        continue;
      end
      if (key == "corner") begin count = $fscanf(handle, "%s", corner_name); seen[0] = 1; end
      else if (key == "ui_ps") begin ui_ps = read_value(handle, key); seen[1] = 1; end
      else if (key == "step_ps") begin step_ps = read_value(handle, key); seen[2] = 1; end
      else if (key == "pulse_n") begin
        pulse_n = read_value(handle, key);
        if (pulse_n < 2 || pulse_n > MAX_SAMPLES) begin
          refuse($sformatf("bench: front end: pulse_n %0d out of range", pulse_n), "frontend");
        end
        seen[3] = 1;
      end else if (key == "pulse_uv" || key == "fall_uv" || key == "pair_rise_uv" || key == "pair_fall_uv"
                   || key == "xtalk_uv") begin
        if (!seen[3]) begin
          refuse($sformatf("bench: front end: %s before pulse_n", key), "frontend");
        end
        for (int k = 0; k < pulse_n; k++) begin
          value = read_value(handle, key);
          if (key == "pulse_uv") pulse_uv[k] = value;
          else if (key == "fall_uv") fall_uv[k] = value;
          else if (key == "pair_rise_uv") pair_rise_uv[k] = value;
          else if (key == "pair_fall_uv") pair_fall_uv[k] = value;
          else xtalk_uv[k] = value;
        end
        if (key == "pulse_uv") seen[4] = 1;
        else if (key == "fall_uv") seen[16] = 1;
        else if (key == "pair_rise_uv") seen[17] = 1;
        else if (key == "pair_fall_uv") seen[18] = 1;
        else seen[5] = 1;
      end else if (key == "toggle_n") begin
        toggle_n = read_value(handle, key);
        if (toggle_n < 2 || toggle_n > MAX_SAMPLES) begin
          refuse($sformatf("bench: front end: toggle_n %0d out of range", toggle_n), "frontend");
        end
        seen[19] = 1;
      end else if (key == "toggle_uv") begin
        if (!seen[19]) begin
          refuse("bench: front end: toggle_uv before toggle_n", "frontend");
        end
        for (int k = 0; k < toggle_n; k++) toggle_uv[k] = read_value(handle, key);
        seen[20] = 1;
      end else if (key == "strobe0_ps") begin strobe0_ps = read_value(handle, key); seen[6] = 1; end
      else if (key == "pair_skew_ps") begin pair_skew_ps = read_value(handle, key); seen[21] = 1; end
      else if (key == "delay_ps") begin
        for (int c = 0; c < 256; c++) delay_ps[c] = read_value(handle, key);
        seen[7] = 1;
      end else if (key == "noise_uv") begin noise_uv = read_value(handle, key); seen[8] = 1; end
      else if (key == "kickback_uv") begin kickback_uv = read_value(handle, key); seen[9] = 1; end
      else if (key == "trim_lsb_uv") begin trim_lsb_uv = read_value(handle, key); seen[10] = 1; end
      else if (key == "trim_min") begin trim_min = read_value(handle, key); seen[11] = 1; end
      else if (key == "trim_max") begin trim_max = read_value(handle, key); seen[12] = 1; end
      else if (key == "threshold_code") begin threshold_code = read_value(handle, key); seen[13] = 1; end
      else if (key == "offset_uv") begin
        for (int i = 0; i < 32; i++) offset_uv[i] = read_value(handle, key);
        seen[14] = 1;
      end else if (key == "ring_ps") begin
        ring0_ps = read_value(handle, key);
        ring255_ps = read_value(handle, key);
        seen[15] = 1;
      end else begin
        refuse($sformatf("bench: front end: unknown key %s", key), "frontend");
      end
    end
    $fclose(handle);
    if (refused) return;
    if (seen != '1) begin
      refuse($sformatf("bench: front end: missing keys, mask %h", seen), "frontend");
    end
    if (delay_ps[0] != 0 || ui_ps <= 0 || step_ps <= 0 || trim_lsb_uv <= 0 || ring255_ps <= ring0_ps
        || toggle_n * step_ps != 2 * ui_ps || pair_skew_ps <= -ui_ps || pair_skew_ps >= ui_ps) begin
      refuse("bench: front end: inconsistent values", "frontend");
    end
    for (int c = 1; c < 256; c++) if (delay_ps[c] < delay_ps[c - 1]) begin
      refuse($sformatf("bench: front end: delay not monotonic at code %0d", c), "frontend");
    end
    if (!refused) $display("bench: front end %s from %s", corner_name, path);
  endtask

  // ---------------------------------------------------------------------------------------------
  // Clocks and dies

  logic tx_clk = 1'b0;
  logic ref_clk_tx = 1'b0;
  logic ref_clk = 1'b0;
  logic rx_source = 1'b0;
  logic clk_rx;
  logic clock_gate = 1'b0;
  logic ring_clk = 1'b0;
  logic [BITS-1:0] bit_clk = '0;
  logic tx_rst_n;
  logic rx_rst_n;
  integer rx_phase_ps = 1300;
  integer ref_half_ps = 10003;

  always #2500 tx_clk = ~tx_clk;
  always #10000 ref_clk_tx = ~ref_clk_tx;
  initial begin
    #(rx_phase_ps);
    forever #2500 rx_source = ~rx_source;
  end
  initial begin
    #777;
    forever #(ref_half_ps) ref_clk = ~ref_clk;
  end

  // Gate the restored clock while low, so that it stops and starts cleanly
  logic clock_present;
  always @(negedge rx_source) clock_gate <= clock_present;
  assign clk_rx = rx_source & clock_gate;

  // Transmitting die
  logic [7:0] tx_address = '0;
  logic [15:0] tx_write_data = '0;
  logic tx_write = 1'b0;
  logic [15:0] tx_read_data;
  logic trained;
  logic trained_to_tx;
  bit hold_trained = 0;
  logic [BITS-1:0][15:0] tx_data;
  logic tx_data_taken;
  logic [BITS-1:0][7:0] lane;
  logic [BITS:0][9:0] taps;
  logic clock_enable;

  reicoil_tx_die u_tx_die (
    .clk          (tx_clk),
    .ref_clk      (ref_clk_tx),
    .rst_n        (tx_rst_n),
    .address      (tx_address),
    .write_data   (tx_write_data),
    .write        (tx_write),
    .read_data    (tx_read_data),
    .trained      (trained_to_tx),
    .data         (tx_data),
    .data_taken   (tx_data_taken),
    .lane         (lane),
    .taps         (taps),
    .clock_enable (clock_enable)
  );

  // Receiving die
  logic [7:0] rx_address = '0;
  logic [15:0] rx_write_data = '0;
  logic rx_write = 1'b0;
  logic [15:0] rx_read_data;
  logic [BITS-1:0][7:0] set_bus;
  logic [BITS-1:0][7:0] reset_n_bus;
  logic [4*BITS-1:0][7:0] trim;
  logic [BITS-1:0][7:0] strobe_code;
  logic ring_enable;
  logic [7:0] ring_code;
  logic [BITS-1:0][15:0] rx_data;
  logic rx_data_valid;

  // Flat copies, indexed by part select in the bench's loops
  logic [32*8-1:0] trim_flat;
  logic [BITS*8-1:0] code_flat;
  logic [BITS*8-1:0] lane_flat;
  logic [BITS*16-1:0] rx_data_flat;
  logic [BITS*16-1:0] tx_data_flat;
  assign trim_flat = trim;
  assign code_flat = strobe_code;
  assign lane_flat = lane;
  assign rx_data_flat = rx_data;
  assign tx_data = tx_data_flat;

  assign trained_to_tx = hold_trained ? 1'b1 : trained;

  reicoil_rx_die u_rx_die (
    .clk         (clk_rx),
    .ref_clk     (ref_clk),
    .ring_clk    (ring_clk),
    .rst_n       (rx_rst_n),
    .address     (rx_address),
    .write_data  (rx_write_data),
    .write       (rx_write),
    .read_data   (rx_read_data),
    .bit_clk     (bit_clk),
    .set         (set_bus),
    .reset_n     (reset_n_bus),
    .trim        (trim),
    .strobe_code (strobe_code),
    .ring_enable (ring_enable),
    .ring_code   (ring_code),
    .trained     (trained),
    .data        (rx_data),
    .data_valid  (rx_data_valid)
  );

  // ---------------------------------------------------------------------------------------------
  // Behavioural transistor parts

  localparam int HISTORY = 8192;
  localparam int MAX_TAPS = 24;

  bit tx_level [0:BITS-1][0:HISTORY-1];
  int transition [0:BITS*HISTORY-1];
  int gaussian [0:65535];
  int noise_index = 1;
  int tx_ui = 0;
  int rx_pointer [0:BITS-1];
  integer divider_ui [0:BITS-1];
  integer clock_skew_ps [0:BITS-1];
  integer base_delay_ps [0:BITS-1];
  integer extra_skew_ps = 0;
  real drift = 1.0;
  real drift_step = 1.0;
  real code0_delay_ps;
  integer seed = 1;
  integer rng;
  integer noise_seed;
  integer invert_ui_bit = -1;
  longint invert_ui = -1;
  integer xtalk_scale_percent = 100;
  integer flip_index = -1;
  integer flip_sign = 1;

  // Pulse response at a time after the transition, linear between samples
  localparam int RISE = 0, FALL = 1, PAIR_RISE = 2, PAIR_FALL = 3, XTALK = 4;
  function automatic real sample_of(input integer kind, input integer k);
    case (kind)
      RISE: return pulse_uv[k];
      FALL: return fall_uv[k];
      PAIR_RISE: return pair_rise_uv[k];
      PAIR_FALL: return pair_fall_uv[k];
      default: return xtalk_uv[k];
    endcase
  endfunction

  function automatic real response(input integer kind, input real t);
    integer k;
    real fraction;
    if (t < 0.0) return 0.0;
    k = $rtoi(t / step_ps);
    if (k >= pulse_n - 1) return 0.0;
    fraction = t / step_ps - k;
    return sample_of(kind, k) + fraction * (sample_of(kind, k + 1) - sample_of(kind, k));
  endfunction

  // Both aggressors' settled toggling wave, at a time after the start of a UI in which they rise
  function automatic real toggle_at(input real t);
    real place, fraction;
    integer k;
    place = t / step_ps - toggle_n * $floor(t / step_ps / toggle_n);
    k = $rtoi(place);
    fraction = place - k;
    return toggle_uv[k % toggle_n] + fraction * (toggle_uv[(k + 1) % toggle_n] - toggle_uv[k % toggle_n]);
  endfunction

  // Strobe offset after the UI boundary at a code and the present drift
  function automatic real strobe_time(input integer b, input integer code);
    return strobe0_ps + extra_skew_ps + clock_skew_ps[b] + code0_delay_ps * drift + delay_ps[code] * drift_step - code0_delay_ps;
  endfunction

  // Coefficients of each past transition at each pair's strobe, pair A on even UIs and pair B on odd ones,
  // pair_skew_ps later. The front end's crosstalk is that of both neighbours together, so each neighbour
  // carries half of it: the data bits on either side with their own transitions, and for bit 0 the clock
  // lane, which toggles every UI while it runs. With +neighbours_toggling, bit 0's other neighbour toggles
  // with the clock lane as in the transistor lane, so bit 0 takes the whole toggling wave and no data
  // transitions from bit 1.
  int rise_coefficient [0:2*BITS*MAX_TAPS-1];
  int fall_coefficient [0:2*BITS*MAX_TAPS-1];
  int pair_rise_coefficient [0:2*BITS*MAX_TAPS-1];
  int pair_fall_coefficient [0:2*BITS*MAX_TAPS-1];
  int neighbour_coefficient [0:2*BITS*MAX_TAPS-1];
  int crosstalk [0:2*BITS-1];
  int first_tap [0:2*BITS-1];
  int tap_count [0:2*BITS-1];
  bit neighbours_toggling = 0;

  task automatic prepare(input integer b, input real tau);
    integer j, index;
    real at;
    for (int pair = 0; pair < 2; pair++) begin
      at = pair == 0 ? tau : tau + pair_skew_ps;
      first_tap[2 * b + pair] = -$rtoi(at / ui_ps) - 1;
      tap_count[2 * b + pair] = 0;
      for (int t = 0; t < MAX_TAPS; t++) begin
        j = first_tap[2 * b + pair] + t;
        index = (2 * b + pair) * MAX_TAPS + t;
        rise_coefficient[index] = $rtoi(response(RISE, at + j * ui_ps));
        fall_coefficient[index] = $rtoi(response(FALL, at + j * ui_ps));
        pair_rise_coefficient[index] = $rtoi(response(PAIR_RISE, at + j * ui_ps));
        pair_fall_coefficient[index] = $rtoi(response(PAIR_FALL, at + j * ui_ps));
        neighbour_coefficient[index] = $rtoi(response(XTALK, at + j * ui_ps) / 2.0);
        if (rise_coefficient[index] != 0 || fall_coefficient[index] != 0 || pair_rise_coefficient[index] != 0
            || pair_fall_coefficient[index] != 0 || neighbour_coefficient[index] != 0) tap_count[2 * b + pair] = t + 1;
      end
      // Only bit 0 lies beside the clock lane, whose transition rises in pair A's UIs
      crosstalk[2 * b + pair] = b != 0 ? 0 : $rtoi(toggle_at(pair == 0 ? at : at + ui_ps)
                                                   * xtalk_scale_percent / (neighbours_toggling ? 100.0 : 200.0));
    end
  endtask

  // Serialise each transmit word, UI by UI in the mux tree's order
  logic clock_lane_on = 1'b0;
  always @(negedge tx_clk) begin
    for (int b = 0; b < BITS; b++) begin
      logic [7:0] d;
      d = lane_flat[b * 8 +: 8];
      tx_level[b][(tx_ui + 0) % HISTORY] = d[0];
      tx_level[b][(tx_ui + 1) % HISTORY] = d[4];
      tx_level[b][(tx_ui + 2) % HISTORY] = d[2];
      tx_level[b][(tx_ui + 3) % HISTORY] = d[6];
      tx_level[b][(tx_ui + 4) % HISTORY] = d[1];
      tx_level[b][(tx_ui + 5) % HISTORY] = d[5];
      tx_level[b][(tx_ui + 6) % HISTORY] = d[3];
      tx_level[b][(tx_ui + 7) % HISTORY] = d[7];
      if (invert_ui >= tx_ui && invert_ui < tx_ui + 8 && b == invert_ui_bit)
        tx_level[b][invert_ui % HISTORY] = !tx_level[b][invert_ui % HISTORY];
      for (int k = 0; k < 8; k++) begin
        integer m;
        m = tx_ui + k;
        transition[b * HISTORY + (m & (HISTORY - 1))] = m == 0 ? 0 : integer'(tx_level[b][m & (HISTORY - 1)]) - integer'(tx_level[b][(m - 1) & (HISTORY - 1)]);
      end
    end
    tx_ui = tx_ui + 8;
    clock_lane_on = clock_enable === 1'b1;
  end
  assign clock_present = clock_lane_on;

  // Start each divider in its own phase when the restored clock starts
  logic gate_seen = 1'b0;
  always @(posedge rx_source) begin
    if (clock_gate && !gate_seen) begin
      for (int b = 0; b < BITS; b++) rx_pointer[b] = ((tx_ui - 64) / 16) * 16 + divider_ui[b];
    end
    gate_seen <= clock_gate;
  end

  // Each bit's clock is the receive clock delayed by its strobe line. A line passes no edge above its top
  // code, and its decisions then skip the UIs that pass meanwhile.
  integer bit_delay [0:BITS-1];
  integer last_code [0:BITS-1];
  real last_drift [0:BITS-1];
  real last_step [0:BITS-1];
  integer line_top [0:BITS-1];
  integer skipped [0:BITS-1];
  for (genvar b = 0; b < BITS; b++) begin : g_lane
    always @(posedge clk_rx) begin
      if (code_flat[b * 8 +: 8] > line_top[b]) skipped[b] = skipped[b] + 1;
      else bit_clk[b] <= #(bit_delay[b]) 1'b1;
    end
    always @(negedge clk_rx) bit_clk[b] <= #(bit_delay[b]) 1'b0;

    // Decide eight UIs a cycle: pair A on even UIs, pair B on odd, set and reset StrongARMs. The front
    // end's kickback is read but not applied.
    always @(posedge bit_clk[b]) begin
      real tau;
      int v, n, noise, base, band, set_limit, reset_limit;
      int trip [0:3];
      logic [7:0] set_group, reset_group;
      rx_pointer[b] = rx_pointer[b] + 8 * skipped[b];
      skipped[b] = 0;

      // Follow the code and the drift
      if (code_flat[b * 8 +: 8] !== last_code[b] || drift != last_drift[b] || drift_step != last_step[b]) begin
        last_code[b] = code_flat[b * 8 +: 8];
        last_drift[b] = drift;
        last_step[b] = drift_step;
        tau = strobe_time(b, last_code[b]);
        prepare(b, tau);
        bit_delay[b] = base_delay_ps[b] + $rtoi(tau - strobe0_ps - clock_skew_ps[b] - extra_skew_ps);
        if (bit_delay[b] < 50) bit_delay[b] = 50;
        if (bit_delay[b] > 4900) bit_delay[b] = 4900;
      end

      // Trip points of the four StrongARMs
      for (int index = 0; index < 4; index++) begin
        logic signed [7:0] code;
        code = trim_flat[(4 * b + index) * 8 +: 8];
        if ($isunknown(code)) begin
          if (bench_errors == 0) $display("bench: %0t ps unknown trim %0d", $time, 4 * b + index);
          bench_errors = bench_errors + 1;
        end
        trip[index] = -offset_uv[4 * b + index] + code * trim_lsb_uv;
        if (4 * b + index == flip_index && u_rx_die.u_cal.state == 4'd10) trip[index] = trip[index] + flip_sign * 12 * trim_lsb_uv;
      end
      if (rx_pointer[b] + 38 >= tx_ui) begin
        if (bench_errors == 0) $display("bench: %0t ps bit %0d decides UI %0d, only %0d sent", $time, b, rx_pointer[b], tx_ui);
        bench_errors = bench_errors + 1;
      end

      // Draw noise only near a trip point, from a seeded table of unit Gaussians in thousandths
      band = 7 * noise_uv;
      base = b * HISTORY;
      for (int k = 0; k < 8; k++) begin
        int pair_index;
        pair_index = 2 * b + (k & 1);
        n = rx_pointer[b] + k;
        v = 0;
        for (int t = 0; t < tap_count[pair_index]; t++) begin
          int m, change, index;
          m = (n - first_tap[pair_index] - t) & (HISTORY - 1);
          index = pair_index * MAX_TAPS + t;
          change = transition[base + m];
          // Add the pulse, and the cut-pulse term when the next UI has the opposite transition
          if (change > 0) begin
            v = v + rise_coefficient[index];
            if (transition[base + ((m + 1) & (HISTORY - 1))] != 0) v = v + pair_rise_coefficient[index];
          end else if (change < 0) begin
            v = v + fall_coefficient[index];
            if (transition[base + ((m + 1) & (HISTORY - 1))] != 0) v = v + pair_fall_coefficient[index];
          end
          if (b > 0) v = v + transition[base - HISTORY + m] * neighbour_coefficient[index];
          if (b < BITS - 1 && !(b == 0 && neighbours_toggling))
            v = v + transition[base + HISTORY + m] * neighbour_coefficient[index];
        end
        if (clock_lane_on) v = v + crosstalk[pair_index];
        set_limit = trip[2 * (k & 1)];
        reset_limit = trip[2 * (k & 1) + 1];
        noise = 0;
        if (v - set_limit < band && set_limit - v < band) begin
          noise_index = (noise_index * 1103515245 + 12345) & 32'h7fffffff;
          noise = gaussian[(noise_index >> 8) & 16'hffff] * noise_uv / 1000;
        end
        set_group[k] = v + noise > set_limit;
        noise = 0;
        if (v - reset_limit < band && reset_limit - v < band) begin
          noise_index = (noise_index * 1103515245 + 12345) & 32'h7fffffff;
          noise = gaussian[(noise_index >> 8) & 16'hffff] * noise_uv / 1000;
        end
        reset_group[k] = v + noise > reset_limit;
      end
      rx_pointer[b] = rx_pointer[b] + 8;
      set_bus[b] <= set_group;
      reset_n_bus[b] <= reset_group;
    end
  end

  // Replica ring at code 0 or 255, its code-0 part scaled by the drift and the rest by the drift of the steps
  bit frontend_loaded = 0;
  initial begin
    wait (frontend_loaded);
    forever begin
      real period;
      period = ring0_ps * drift + (ring_code == 8'd255 ? (ring255_ps - ring0_ps) * drift_step : 0.0);
      if (!ring_enable) period = ring0_ps;
      #(period / 2.0) ring_clk = ~ring_clk;
    end
  end

  // Move a StrongARM's offset by 24 LSB at every search of the second trim, so that it never agrees
  always @(posedge u_rx_die.u_cal.searching) if (u_rx_die.u_cal.state == 4'd10) flip_sign = -flip_sign;

  // ---------------------------------------------------------------------------------------------
  // Registers

  task automatic rx_write_register(input logic [7:0] address, input logic [15:0] value);
    @(negedge ref_clk);
    rx_address = address;
    rx_write_data = value;
    rx_write = 1'b1;
    @(negedge ref_clk);
    rx_write = 1'b0;
  endtask

  task automatic tx_write_register(input logic [7:0] address, input logic [15:0] value);
    @(negedge ref_clk_tx);
    tx_address = address;
    tx_write_data = value;
    tx_write = 1'b1;
    @(negedge ref_clk_tx);
    tx_write = 1'b0;
  endtask

  task automatic rx_read_register(input logic [7:0] address, output logic [15:0] value);
    @(negedge ref_clk);
    rx_address = address;
    #1;
    value = rx_read_data;
  endtask

  // ---------------------------------------------------------------------------------------------
  // Mission data: a word that names its index and its bit

  function automatic logic [15:0] pattern(input integer index, input integer b);
    return 16'(index * 16'h0107 + b * 16'h1d31) ^ 16'(b << 12);
  endfunction

  integer tx_index = 0;
  integer rx_index = 0;
  integer data_words = 0;
  integer data_errors = 0;
  logic tx_in_training;
  assign tx_in_training = u_tx_die.u_tx.in_training;

  always_comb begin
    for (int b = 0; b < BITS; b++) tx_data_flat[b * 16 +: 16] = pattern(tx_index, b);
  end
  always @(posedge tx_clk) begin
    if (tx_in_training) tx_index <= 0;
    else if (tx_data_taken) tx_index <= tx_index + 1;
  end

  logic check_data = 1'b1;
  always @(posedge clk_rx) begin
    if (!trained) rx_index <= 0;
    else if (rx_data_valid) begin
      data_words = data_words + 1;
      if (check_data) begin
        for (int b = 0; b < BITS; b++) begin
          if (rx_data_flat[b * 16 +: 16] !== pattern(rx_index, b)) begin
            if (data_errors < 5)
              $display("bench: %0t ps bit %0d word %0d: received %h, sent %h", $time, b, rx_index, rx_data_flat[b * 16 +: 16], pattern(rx_index, b));
            data_errors = data_errors + 1;
          end
        end
      end
      rx_index <= rx_index + 1;
    end
  end

  // Trace the sequencer when asked
  bit trace = 0;
  initial trace = $test$plusargs("trace");
  always @(u_rx_die.u_cal.state or trained or u_rx_die.status or u_tx_die.u_tx.state)
    if (trace) $display("trace: %0.3f us rx %0d tx %0d trained %b status %h codes %h trims of bit 0 %h", $realtime / 1e6,
                        u_rx_die.u_cal.state, u_tx_die.u_tx.state, trained, u_rx_die.status, strobe_code, trim_flat[31:0]);

  always @(posedge clk_rx)
    if (trace && u_rx_die.u_cal.judge)
      $display("trace: judge %0d pass %b bit 0 errors %0d set %0d reset %0d code %0d", u_rx_die.u_cal.judge_index,
               u_rx_die.u_cal.pass, u_rx_die.errors[0], u_rx_die.set_count[0], u_rx_die.reset_count[0], u_rx_die.u_cal.code[0]);

  // ---------------------------------------------------------------------------------------------
  // Checks

  // Count second-trim entries and sweeps, and refuse a transmitter that leaves its frames on a held sideband
  integer trim2_entries = 0;
  integer sweeps = 0;
  real first_trim2_time = 0.0;
  integer held_starts = 0;
  always @(u_rx_die.u_cal.state) begin
    if (u_rx_die.u_cal.state == 4'd10) begin
      if (trim2_entries == 0) first_trim2_time = $realtime;
      trim2_entries = trim2_entries + 1;
    end
    if (u_rx_die.u_cal.state == 4'd4) sweeps = sweeps + 1;
  end
  always @(u_tx_die.u_tx.state)
    if (hold_trained && (u_tx_die.u_tx.state == 2'd2 || u_tx_die.u_tx.state == 2'd3)) held_starts = held_starts + 1;

  // Keep the first trim's codes, with the threshold, as the sweep starts
  logic [32*8-1:0] first_trims;
  always @(posedge clk_rx) if (u_rx_die.u_cal.state == 4'd3 && u_rx_die.u_cal.silent_words == 0) first_trims = trim_flat;

  // Refuse a coarse code that passes where no lobe reaches half the threshold: a false window
  integer false_windows = 0;
  always @(posedge clk_rx) begin
    if (u_rx_die.u_cal.judge && u_rx_die.u_cal.judge_index < 32) begin
      for (int b = 0; b < BITS; b++) begin
        if (u_rx_die.u_cal.pass[b]) begin
          real tau, best;
          tau = strobe_time(b, (SWEEP_TOP + 1) / 32 * u_rx_die.u_cal.judge_index);
          best = 0.0;
          for (int j = -4; j < 4; j++) if (response(0, tau + j * ui_ps) > best) best = response(0, tau + j * ui_ps);
          if (best < 0.5 * threshold_code * trim_lsb_uv) begin
            $display("bench: bit %0d passes code %0d, where the lobe reaches only %0.1f mV", b,
                     (SWEEP_TOP + 1) / 32 * u_rx_die.u_cal.judge_index, best / 1000.0);
            false_windows = false_windows + 1;
          end
        end
      end
    end
  end

  integer failures = 0;
  string case_name;

  task automatic fail(input string message);
    $display("bench: case %s: %s", case_name, message);
    failures = failures + 1;
  endtask

  // Count unknown bits on the receiving die's outputs
  function automatic integer unknown_outputs();
    integer count;
    count = 0;
    if ($isunknown(trim_flat)) count++;
    if ($isunknown(code_flat)) count++;
    if ($isunknown(trained)) count++;
    if ($isunknown(rx_data_valid)) count++;
    if ($isunknown(ring_code)) count++;
    if ($isunknown(clock_enable)) count++;
    if ($isunknown(lane)) count++;
    return count;
  endfunction

  real mission_time;
  real reset_time;

  // Wait for data valid, up to a limit in microseconds
  task automatic wait_mission(input real limit_us, output bit reached);
    real start;
    integer words;
    start = $realtime;
    words = data_words;
    reached = 0;
    while (($realtime - start) < limit_us * 1e6) begin
      @(posedge ref_clk);
      if (data_words != words) begin
        reached = 1;
        break;
      end
    end
    mission_time = $realtime;
  endtask

  // Wait for a status bit
  task automatic wait_status(input integer bit_index, input real limit_us, output bit reached, output real after_us);
    real start;
    start = $realtime;
    reached = 0;
    while (($realtime - start) < limit_us * 1e6) begin
      @(posedge ref_clk);
      if (u_rx_die.status[bit_index] === 1'b1) begin
        reached = 1;
        break;
      end
    end
    after_us = ($realtime - start) / 1e6;
  endtask

  // Check that the final codes sit on the lobe, midway between the two pairs' decisions, and the trims null
  // at the final strobe
  task automatic check_codes();
    integer worst_trim, worst_index, worst_expected, worst_actual;
    worst_index = 0;
    worst_expected = 0;
    worst_actual = 0;
    for (int b = 0; b < BITS; b++) begin
      real tau, peak;
      integer best;
      tau = strobe_time(b, code_flat[b * 8 +: 8]) + pair_skew_ps / 2.0;
      peak = 0.0;
      for (int k = 0; k < pulse_n; k++) if (pulse_uv[k] > peak) peak = pulse_uv[k];
      best = -4;
      for (int j = -4; j < 4; j++) if (response(0, tau + j * ui_ps) > response(0, tau + best * ui_ps)) best = j;
      if (response(0, tau + best * ui_ps) < 0.5 * peak)
        fail($sformatf("bit %0d strobe code %0d samples %0.1f mV, off the lobe", b, code_flat[b * 8 +: 8], response(0, tau + best * ui_ps) / 1000.0));
    end
    worst_trim = 0;
    for (int i = 0; i < 4 * BITS; i++) begin
      integer b, pair, side, expected, actual;
      real x, tau;
      b = i / 4;
      pair = (i / 2) % 2;
      side = i % 2;
      tau = strobe_time(b, code_flat[b * 8 +: 8]);
      prepare(b, tau);
      x = crosstalk[2 * b + pair];
      expected = $rtoi($floor((offset_uv[i] + x) / trim_lsb_uv)) + (side == 0 ? threshold_code : -threshold_code);
      actual = $signed(trim_flat[i * 8 +: 8]);
      if (actual - expected > worst_trim || expected - actual > worst_trim) begin
        worst_trim = actual > expected ? actual - expected : expected - actual;
        worst_index = i;
        worst_expected = expected;
        worst_actual = actual;
      end
    end
    $display("bench: worst trim difference from the null at the final strobe: %0d LSB (StrongARM %0d at %0d, null %0d)",
             worst_trim, worst_index, worst_actual, worst_expected);
    if (worst_trim > 3) fail($sformatf("trims differ from the null at the final strobe by %0d LSB", worst_trim));
  endtask

  // Check mission data for a number of words
  task automatic check_mission(input integer words);
    integer start_words, start_errors;
    start_words = data_words;
    start_errors = data_errors;
    while (data_words < start_words + words) @(posedge ref_clk);
    if (data_errors != start_errors) fail($sformatf("%0d word errors in %0d mission words", data_errors - start_errors, words));
    else $display("bench: %0d mission words equal on every bit", words);
  endtask

  // ---------------------------------------------------------------------------------------------
  // Cases

  string frontend_path, codes_path;
  real rx_reset_after_us = 0.0;
  real tx_reset_after_us = 0.0;
  integer threshold_register = -1;
  logic [15:0] read_threshold;
  integer offset_index = -1;
  integer offset_value = 0;
  integer second_index = -1;
  integer second_value = 0;
  integer strobe0_shift = 0;
  integer first_lobe_ps = 0;
  integer step_scale_percent = 100;

  initial begin
    bit reached;
    real after_us, train_us;
    logic [15:0] value;
    integer handle;

    bench_errors = 0;
    tx_rst_n = 1'b0;
    rx_rst_n = 1'b0;
    if (!$value$plusargs("frontend=%s", frontend_path)) begin
      refuse("bench: no +frontend= given", "frontend");
    end
    if (!$value$plusargs("case=%s", case_name)) case_name = "train";
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    neighbours_toggling = $test$plusargs("neighbours_toggling");
    noise_seed = seed * 7919 + 13;
    for (int i = 0; i < 65536; i++) gaussian[i] = $dist_normal(noise_seed, 0, 1000);
    for (int i = 0; i < BITS * HISTORY; i++) transition[i] = 0;
    read_frontend(frontend_path);
    if (refused) #1;
    frontend_loaded = 1;

    // Default lane skews: dividers in any phase, strobes spread within a cycle, every line passing edges
    for (int b = 0; b < BITS; b++) begin
      line_top[b] = 255;
      skipped[b] = 0;
    end
    rng = seed;
    for (int b = 0; b < BITS; b++) begin
      divider_ui[b] = 2 * ({$random(rng)} % 4);
      base_delay_ps[b] = 200 + ({$random(rng)} % 2500);
      clock_skew_ps[b] = 0;
    end
    rx_phase_ps = 100 + ({$random(rng)} % 4800);

    // Case settings
    if (case_name == "train" || case_name == "corner" || case_name == "synthetic") begin end
    // More of the clock lane's crosstalk, so that the first trim's null at the spread codes is clearly wrong
    else if (case_name == "second_trim") xtalk_scale_percent = 150;
    // No noise, so that a code between the lobes sees no decision at all and the level holds
    else if (case_name == "zero_crossing") noise_uv = 0;
    // An offset 8 LSB beyond the top of the trim range
    else if (case_name == "trim_range") begin offset_index = 5; offset_value = 136 * trim_lsb_uv; end
    else if (case_name == "offset_40mv") begin offset_index = 8; offset_value = 40000; end
    else if (case_name == "skew_1") extra_skew_ps = 150;
    else if (case_name == "skew_2") extra_skew_ps = 300;
    else if (case_name == "skew_3") extra_skew_ps = 450;
    else if (case_name == "reset_skew_m2") tx_reset_after_us = 2.0;
    else if (case_name == "reset_skew_0") begin end
    else if (case_name == "reset_skew_p3") rx_reset_after_us = 3.0;
    else if (case_name == "reset_skew_p12") rx_reset_after_us = 12.0;
    else if (case_name == "peak_low") strobe0_shift = 240;
    else if (case_name == "peak_high") strobe0_shift = -300;
    else if (case_name == "two_window") step_scale_percent = 150;
    // Pairs 125 ps apart leave a window of both pairs narrower than the coarse step of 40 ps
    else if (case_name == "narrow_window") pair_skew_ps = 125;
    else if (case_name == "trim_plus50") begin offset_index = 12; offset_value = 50 * trim_lsb_uv + trim_lsb_uv / 2; second_index = 13; second_value = -50 * trim_lsb_uv + trim_lsb_uv / 2; end
    else if (case_name == "threshold_top") begin noise_uv = 0; offset_index = 16; offset_value = 100 * trim_lsb_uv + trim_lsb_uv * 4 / 10; threshold_register = 27; end
    else if (case_name == "threshold_top_over") begin noise_uv = 0; offset_index = 16; offset_value = 100 * trim_lsb_uv + trim_lsb_uv * 4 / 10; threshold_register = 28; end
    else if (case_name == "threshold_bottom") begin noise_uv = 0; offset_index = 17; offset_value = -100 * trim_lsb_uv + trim_lsb_uv * 4 / 10; threshold_register = 28; end
    else if (case_name == "threshold_bottom_over") begin noise_uv = 0; offset_index = 17; offset_value = -100 * trim_lsb_uv + trim_lsb_uv * 4 / 10; threshold_register = 29; end
    else if (case_name == "divider_skew") begin divider_ui[2] = 14; divider_ui[3] = 16; end
    else if (case_name == "second_trim_never") flip_index = 9;
    else if (case_name == "second_lobe") begin end
    // Bit 3's line stops above its first lobe's later window, bit 2's above code 40, below every window
    else if (case_name == "line_stop") line_top[3] = 160;
    else if (case_name == "line_stop_low") line_top[2] = 40;
    else if (case_name == "tx_reset_trained_high") begin end
    else if (case_name == "rx_retrain" || case_name == "clock_off" || case_name == "tracking" || case_name == "tracking_range" || case_name == "tx_reset" || case_name == "prbs7" || case_name == "prbs15") begin end
    else if (case_name.substr(0, 5) == "start_") begin
                 string number;
                 number = case_name.substr(6, 7);
                 rx_reset_after_us = 2.0 + number.atoi() * 64 * 0.01;
               end else begin
                 refuse($sformatf("bench: unknown case %s", case_name), "case");
                 #1;
               end
    if (offset_index >= 0) offset_uv[offset_index] = offset_value;
    if (second_index >= 0) offset_uv[second_index] = second_value;
    strobe0_ps = strobe0_ps + strobe0_shift;
    if (step_scale_percent != 100) for (int c = 0; c < 256; c++) delay_ps[c] = delay_ps[c] * step_scale_percent / 100;

    // Add a later lobe, 0.8 of the peak and 470 ps after it, narrower than the first, so that its window
    // is nearer the middle of the range than the first lobe's
    first_lobe_ps = 0;
    for (int k = 0; k < pulse_n; k++) if (pulse_uv[k] > pulse_uv[first_lobe_ps / step_ps]) first_lobe_ps = k * step_ps;
    if (case_name == "second_lobe") begin
      real peak;
      peak = pulse_uv[first_lobe_ps / step_ps];
      for (int k = 0; k < pulse_n; k++) begin
        real x;
        x = (k * step_ps - first_lobe_ps - 470.0) / 60.0;
        pulse_uv[k] = pulse_uv[k] + $rtoi(0.8 * peak * $exp(-x * x));
        fall_uv[k] = fall_uv[k] - $rtoi(0.8 * peak * $exp(-x * x));
      end
    end
    // Only one complete window, near the top of the range, so that a drift soon takes its code past 255
    if (case_name == "tracking_range") begin
      strobe0_ps = strobe0_ps - 345;
      for (int c = 0; c < 256; c++) delay_ps[c] = delay_ps[c] * 60 / 100;
    end
    code0_delay_ps = delay_ps[255] * 1.0 * ring0_ps / (ring255_ps - ring0_ps);
    for (int b = 0; b < BITS; b++) begin
      last_code[b] = -1;
      bit_delay[b] = base_delay_ps[b];
    end
    for (int b = 0; b < BITS; b++) begin
      set_bus[b] = '0;
      reset_n_bus[b] = '1;
    end
    $display("bench: case %s, seed %0d", case_name, seed);

    // Release the resets
    fork
      begin
        #(tx_reset_after_us * 1e6 + 50000);
        if (case_name != "clock_off") tx_rst_n = 1'b1;
      end
      begin
        #(rx_reset_after_us * 1e6 + 50000);
        rx_rst_n = 1'b1;
      end
    join
    reset_time = $realtime;

    // Write the registers once their reset synchronisers have let go
    repeat (8) @(posedge ref_clk);
    // The threshold that the logic adds out of reset must be the code that the front end was judged at,
    // which is the code that the lane bench and the model take
    if (threshold_register < 0) begin
      rx_read_register(8'h03, read_threshold);
      if (integer'(read_threshold) != threshold_code)
        fail($sformatf("the logic adds threshold code %0d out of reset, the front end assumes %0d",
                       read_threshold, threshold_code));
    end else begin
      rx_write_register(8'h03, 16'(threshold_register));
      threshold_code = threshold_register;
    end
    if (case_name == "tracking") rx_write_register(8'h05, 16'd128);
    if (case_name == "tracking_range") rx_write_register(8'h05, 16'd16);
    if (case_name == "tracking_range") rx_write_register(8'h00, 16'h0001);

    // Calibration that cannot succeed
    if (case_name == "trim_range" || case_name == "threshold_top_over" || case_name == "threshold_bottom_over") begin
        wait_status(4, 40.0, reached, after_us);
        if (!reached) fail("no trim-range status within 40 us");
        else $display("bench: trim-range status after %0.2f us", after_us);
        if (trained === 1'b1) fail("trained with a StrongARM out of trim range");
      end

      else if (case_name == "second_trim_never") begin
        wait_status(5, 80.0, reached, after_us);
        if (!reached) fail("no trim time-out status within 80 us");
        else if (trim2_entries == 0) fail("trim time-out before the second trim");
        else begin
          after_us = ($realtime - first_trim2_time) / 1e6;
          $display("bench: trim time-out %0.2f us after the second trim began, %0d entries", after_us, trim2_entries);
          if (after_us > 4 * 10.24 + 1.0) fail("the second trim ran for more than four frames");
        end
        wait_status(0, 1.0, reached, after_us);
        if (reached) fail("trained with a second trim that never agrees");
        begin
          real start;
          start = $realtime;
          while (u_rx_die.u_cal.state != 4'd1 && $realtime - start < 10e6) @(posedge ref_clk);
          if (u_rx_die.u_cal.state != 4'd1) fail("no new trim within 10 us of the time-out");
          else $display("bench: trim again %0.2f us after the time-out", ($realtime - start) / 1e6);
        end
      end

      else if (case_name == "line_stop_low") begin
        real start;
        start = $realtime;
        while (sweeps < 2 && $realtime - start < 90e6) @(posedge ref_clk);
        if (sweeps < 2) fail($sformatf("%0d sweeps within 90 us, status %h", sweeps, u_rx_die.status));
        else $display("bench: second sweep %0.2f us after reset, status %h", ($realtime - reset_time) / 1e6, u_rx_die.status);
        if (u_rx_die.status[7] !== 1'b1) fail("no empty-window status");
        if (u_rx_die.status[13] !== 1'b1) fail("no stopped-strobe status");
        if (trained === 1'b1) fail("trained with no window below the stopped line");
      end

      else if (case_name == "clock_off") begin
        wait_status(2, 15.0, reached, after_us);
        if (!reached) fail("no missing-clock status within 15 us");
        else $display("bench: missing-clock status after %0.2f us", after_us);
        if (trained !== 1'b0) fail("trained without a forwarded clock");
      end

      else begin
        wait_mission(80.0, reached);
        if (!reached) begin
          fail($sformatf("no mission within 80 us, status %h", u_rx_die.status));
        end else begin
          train_us = (mission_time - reset_time) / 1e6;
          $display("bench: mission after %0.2f us", train_us);
          $display("train_us %0.3f", train_us);
          check_mission(32);
          check_codes();
          if (case_name == "second_lobe") begin
            for (int b = 0; b < BITS; b++) begin
              real phase;
              phase = strobe_time(b, code_flat[b * 8 +: 8]) + pair_skew_ps / 2.0 - first_lobe_ps;
              phase = phase - ui_ps * $floor(phase / ui_ps + 0.5);
              $display("bench: bit %0d code %0d samples %0.0f ps from the first lobe's peak", b, code_flat[b * 8 +: 8], phase);
              if (phase > 100.0 || phase < -100.0) fail($sformatf("bit %0d samples %0.0f ps off the first lobe", b, phase));
            end
          end
          if (case_name == "line_stop") begin
            $display("bench: bit 3 trained at code %0d below its line's top of %0d, status %h", code_flat[3 * 8 +: 8], line_top[3], u_rx_die.status);
            if (code_flat[3 * 8 +: 8] > line_top[3]) fail("bit 3 trained above its line's top");
            if (u_rx_die.status[13] !== 1'b1) fail("no stopped-strobe status");
          end
          if (case_name == "second_trim") begin
            integer moved;
            moved = 0;
            for (int i = 0; i < 32; i++) begin
              integer first, last;
              first = $signed(first_trims[i * 8 +: 8]);
              last = $signed(trim_flat[i * 8 +: 8]);
              if (first - last > 2 || last - first > 2) moved++;
            end
            $display("bench: the second trim moved %0d StrongARMs by more than 2 LSB", moved);
            if (moved == 0) fail("the second trim moved no StrongARM");
          end

          // Second part of the cases that continue in mission
          if (case_name == "tx_reset_trained_high") begin
              hold_trained = 1;
              tx_rst_n = 1'b0;
              #1000000;
              tx_rst_n = 1'b1;
              #15000000;
              hold_trained = 0;
              $display("bench: the transmitter reached start or mission %0d times on the held sideband", held_starts);
              if (held_starts != 0) fail("the transmitter left its frames on a sideband held high through its reset");
              wait_mission(80.0, reached);
              if (!reached) fail("no mission again within 80 us");
              else check_mission(32);
            end

            else if (case_name == "rx_retrain" || case_name == "tx_reset") begin
              if (case_name == "rx_retrain") rx_write_register(8'h01, 16'h0001);
              else begin
                tx_rst_n = 1'b0;
                #1000000;
                tx_rst_n = 1'b1;
              end
              #2000000;
              if (case_name == "tx_reset" && trained === 1'b1 && u_rx_die.u_cal.state == 4'd13)
                fail("receiver stayed in mission through the transmitter's reset");
              wait_mission(80.0, reached);
              if (!reached) fail("no mission again within 80 us");
              else begin
                $display("bench: mission again after %0.2f us", (mission_time - reset_time) / 1e6 - train_us);
                check_mission(32);
              end
            end

            else if (case_name == "prbs7" || case_name == "prbs15") begin
              logic [15:0] errors_before, errors_after;
              check_data = 1'b0;
              tx_write_register(8'h00, case_name == "prbs7" ? 16'h0002 : 16'h0004);
              #1000000;
              rx_write_register(8'h00, case_name == "prbs7" ? 16'h0002 : 16'h0004);
              #3000000;
              rx_read_register(8'h55, errors_before);
              invert_ui_bit = 5;
              invert_ui = tx_ui + 400;
              #3000000;
              for (int b = 0; b < BITS; b++) begin
                rx_read_register(8'h50 + 8'(b), errors_after);
                if (b == 5) begin
                  $display("bench: PRBS test counted %0d error(s) on bit 5 for one inverted bit", errors_after - errors_before);
                  if (errors_after - errors_before != 1)
                    fail($sformatf("bit 5 counts %0d errors for one inverted bit", errors_after - errors_before));
                end else if (errors_after != 0) fail($sformatf("bit %0d counts %0d errors", b, errors_after));
              end
            end

            else if (case_name == "tracking") begin
              integer codes_before [0:BITS-1];
              real target;
              for (int b = 0; b < BITS; b++) codes_before[b] = code_flat[b * 8 +: 8];
              // Speed up the code-0 part and slow down the steps, so that only a law that counts both ring ends
              // lands on the target
              for (int step = 0; step < 40; step++) begin
                drift = drift - 0.0005;
                drift_step = drift_step + 0.0015;
                #1000000;
              end
              #20000000;
              // Allow the one count of hysteresis and two ring counts of each 128-cycle window
              for (int b = 0; b < BITS; b++) begin
                real rho, allowed, zero_now, full_now;
                rho = code0_delay_ps * 255.0 / delay_ps[255];
                target = (codes_before[b] + rho * (1.0 - drift)) / drift_step;
                zero_now = ring0_ps * drift;
                full_now = zero_now + (ring255_ps - ring0_ps) * drift_step;
                allowed = 1.0 + 2.0 * (codes_before[b] + rho) / (128.0 * 2.0 * ref_half_ps / ring0_ps)
                          + 2.0 * target * full_now / ((full_now - zero_now) * 128.0 * 2.0 * ref_half_ps / full_now);
                $display("bench: bit %0d code %0d -> %0d, law %0.1f, allowed %0.1f", b, codes_before[b], code_flat[b * 8 +: 8], target, allowed);
                if (code_flat[b * 8 +: 8] - target > allowed || target - code_flat[b * 8 +: 8] > allowed)
                  fail($sformatf("bit %0d tracked to %0d, law %0.1f", b, code_flat[b * 8 +: 8], target));
              end
              check_mission(32);
            end

            else if (case_name == "tracking_range") begin
              real start;
              drift = 0.85;
              drift_step = 0.85;
              start = $realtime;
              while (u_rx_die.status[11] !== 1'b1 && $realtime - start < 100e6) @(posedge ref_clk);
              if (u_rx_die.status[11] !== 1'b1) fail("no retrain request within 100 us of the drift");
              else $display("bench: retrain request %0.1f us after the drift, codes %h", ($realtime - start) / 1e6, strobe_code);
              #1000000;
              if (trained !== 1'b0) fail("trained stayed high through the automatic retrain");
            end

          // Write the trained codes for the model
          if ($value$plusargs("codes=%s", codes_path)) begin
            handle = $fopen(codes_path, "w");
            $fdisplay(handle, "train_us %0.3f", train_us);
            for (int b = 0; b < BITS; b++)
              for (int s = 0; s < 4; s++) $fdisplay(handle, "trim %0d %0d %0d", b, s, $signed(trim_flat[(4 * b + s) * 8 +: 8]));
            for (int b = 0; b < BITS; b++) $fdisplay(handle, "strobe %0d %0d", b, code_flat[b * 8 +: 8]);
            $fdisplay(handle, "status %h", u_rx_die.status);
            $fclose(handle);
          end
        end
      end

    if (case_name == "narrow_window" && u_rx_die.u_cal.near_mode == '0)
      fail("every bit found a clean coarse window, so the narrow window was not tested");
    if (false_windows != 0) fail($sformatf("%0d codes passed off the lobe", false_windows));
    if (unknown_outputs() != 0) fail($sformatf("%0d unknown outputs", unknown_outputs()));
    if (bench_errors != 0) fail($sformatf("%0d bench model errors (UI not yet sent or unknown trim)", bench_errors));
    if (failures == 0) $display("status passed %s", case_name);
    else $display("status failed %s", case_name);
    $finish;
  end

endmodule
