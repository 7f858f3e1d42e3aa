// ============================================================================
// calibration.sv    threshold trims from the bang-bang sampler signs
// ============================================================================

`timescale 1ns / 1ps

module calibration
  import hebedge_pkg::*;
(
  input  logic       clk,
  input  logic       chip_rst_n,
  input  logic       core_rst_n,
  input  logic       load,
  input  logic       run,
  input  logic [5:0] signs,
  input  logic [6:0] zero_start,
  input  logic [6:0] high_start,
  input  logic [6:0] low_start,
  output logic [6:0] trim_zero,
  output logic [6:0] trim_high,
  output logic [6:0] trim_low,
  output logic       done,
  output logic       trim_limit
);

  // --------------------------------------------------------------------------
  // Late counts over one window
  // --------------------------------------------------------------------------

  logic [8:0] cycles;
  logic [1:0] settle;
  logic [8:0] late [6];
  logic       window_end;

  assign window_end = run && settle == 2'd0 && (cycles == WINDOW[8:0] - 1'b1);

  // A sign reaches the counters three rises after its cycle, and a new code
  // acts from the rise that ends a window, so each window waits three cycles
  // to count only signs of its own code.
  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      cycles <= '0;
      settle <= 2'(SIGN_LATENCY);
      for (int k = 0; k < 6; k++)
        late[k] <= '0;
    end else if (!run || load || window_end) begin
      cycles <= '0;
      settle <= 2'(SIGN_LATENCY);
      for (int k = 0; k < 6; k++)
        late[k] <= '0;
    end else if (settle != 2'd0) begin
      settle <= settle - 1'b1;
    end else begin
      cycles <= cycles + 1'b1;
      for (int k = 0; k < 6; k++)
        late[k] <= late[k] + signs[k];
    end

  // The window's last cycle is counted here, so the imbalance sees all 256.
  logic [8:0] total [6];

  always_comb
    for (int k = 0; k < 6; k++)
      total[k] = late[k] + signs[k];

  // --------------------------------------------------------------------------
  // One channel a comparator
  // --------------------------------------------------------------------------

  logic [2:0] finished;
  logic [2:0] moved;
  logic [2:0] limit;
  logic       restart;
  logic       calibrated;

  trim_channel u_zero (
    .clk, .chip_rst_n, .core_rst_n, .load, .window_end, .restart,
    .late_rise (total[0]),
    .late_fall (total[3]),
    .start     (zero_start),
    .trim      (trim_zero),
    .finished  (finished[0]),
    .moved     (moved[0]),
    .limit     (limit[0])
  );

  trim_channel u_high (
    .clk, .chip_rst_n, .core_rst_n, .load, .window_end, .restart,
    .late_rise (total[1]),
    .late_fall (total[2]),
    .start     (high_start),
    .trim      (trim_high),
    .finished  (finished[1]),
    .moved     (moved[1]),
    .limit     (limit[1])
  );

  trim_channel u_low (
    .clk, .chip_rst_n, .core_rst_n, .load, .window_end, .restart,
    .late_rise (total[5]),
    .late_fall (total[4]),
    .start     (low_start),
    .trim      (trim_low),
    .finished  (finished[2]),
    .moved     (moved[2]),
    .limit     (limit[2])
  );

  // --------------------------------------------------------------------------
  // Passes, repeated until one moves no code or PASS_LIMIT have run
  // --------------------------------------------------------------------------

  // The window that follows the last finish already counts the finished
  // codes, so the restart a cycle later leaves it to open the new pass.
  // Calibration also ends when the pass numbered PASS_LIMIT finishes, moved
  // or not, so that a code moving between two neighbours on every pass ends.
  logic [3:0] passes;
  logic       last_pass;
  assign last_pass = passes == 4'(PASS_LIMIT - 1);
  assign restart   = run && &finished && |moved && !calibrated && !last_pass;

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n)
      passes <= '0;
    else if (load)
      passes <= '0;
    else if (restart)
      passes <= passes + 1'b1;

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n)
      calibrated <= 1'b0;
    else if (load)
      calibrated <= 1'b0;
    else if (run && &finished && (!(|moved) || last_pass))
      calibrated <= 1'b1;

  // A calibration that asked past a limit or ended on code 0 or 127 has no
  // spare range left.
  logic at_rail;

  assign at_rail    = trim_zero == 7'd0 || trim_zero == 7'd127 || trim_high == 7'd0 || trim_high == 7'd127
                   || trim_low == 7'd0 || trim_low == 7'd127;
  assign done       = calibrated;
  assign trim_limit = |limit || (calibrated && at_rail);

endmodule

module trim_channel (
  input  logic       clk,
  input  logic       chip_rst_n,
  input  logic       core_rst_n,
  input  logic       load,
  input  logic       window_end,
  input  logic       restart,
  input  logic [8:0] late_rise,
  input  logic [8:0] late_fall,
  input  logic [6:0] start,
  output logic [6:0] trim,
  output logic       finished,
  output logic       moved,
  output logic       limit
);

  logic signed [9:0] imbalance;
  logic signed [9:0] previous;
  logic        [6:0] previous_code;
  logic              stepped;
  logic        [9:0] size;
  logic        [9:0] previous_size;
  logic              reversed;

  assign imbalance     = $signed({1'b0, late_rise}) - $signed({1'b0, late_fall});
  assign size          = imbalance[9] ? 10'(-imbalance) : 10'(imbalance);
  assign previous_size = previous[9] ? 10'(-previous) : 10'(previous);
  assign reversed      = stepped && (imbalance[9] != previous[9]);

  // --------------------------------------------------------------------------
  // Code and the code its pass began on, kept through a loss of reference
  // --------------------------------------------------------------------------

  logic       step_down;
  logic       step_up;
  logic       go_back;
  logic [6:0] next_trim;

  assign go_back   = window_end && !finished && imbalance != 0 && reversed && previous_size <= size;
  assign step_down = window_end && !finished && imbalance > 0 && !reversed && trim != 7'd0;
  assign step_up   = window_end && !finished && imbalance < 0 && !reversed && trim != 7'd127;
  assign next_trim = go_back   ? previous_code :
                     step_down ? trim - 1'b1 :
                     step_up   ? trim + 1'b1 : trim;

  logic [6:0] pass_code;

  assign moved = trim != pass_code;

  always_ff @(posedge clk or negedge chip_rst_n)
    if (!chip_rst_n) begin
      trim      <= hebedge_pkg::TRIM_RESET;
      pass_code <= hebedge_pkg::TRIM_RESET;
    end else if (load) begin
      trim      <= start;
      pass_code <= start;
    end else begin
      trim      <= next_trim;
      if (restart)
        pass_code <= trim;
    end

  // --------------------------------------------------------------------------
  // Progress of the search
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      finished      <= 1'b0;
      limit         <= 1'b0;
      stepped       <= 1'b0;
      previous      <= '0;
      previous_code <= '0;
    end else if (load) begin
      finished      <= 1'b0;
      limit         <= 1'b0;
      stepped       <= 1'b0;
    end else if (restart) begin
      finished      <= 1'b0;
      stepped       <= 1'b0;
    end else if (window_end && !finished) begin
      if (imbalance == 0 || reversed) begin
        finished <= 1'b1;
      end else if ((imbalance > 0 && trim == 7'd0) || (imbalance < 0 && trim == 7'd127)) begin
        finished <= 1'b1;
        limit    <= 1'b1;
      end else begin
        stepped       <= 1'b1;
        previous      <= imbalance;
        previous_code <= trim;
      end
    end

endmodule
