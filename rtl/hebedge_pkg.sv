// ============================================================================
// hebedge_pkg.sv    constants of the hebedge control logic
// ============================================================================

`timescale 1ns / 1ps

package hebedge_pkg;

  // --------------------------------------------------------------------------
  // Windows, in reference cycles
  // --------------------------------------------------------------------------

  localparam int COUNT_WIDTH      = 12;
  localparam int WINDOW           = 256;
  localparam int MONITOR_WINDOW   = 1024;
  localparam int BLANKING         = 32;
  localparam int RESET_CYCLES     = 4;
  localparam int SETTLE_CYCLES    = 8;
  localparam int WATCHDOG_CYCLES  = 16;
  localparam int SIGN_LATENCY     = 3;

  // C1 charges toward the tap through R1, the tap tree and the ladder, and is
  // still 1.7% of a tap step short after 64 cycles at ss_hot.
  localparam int PRESET_CYCLES    = 64;

  // --------------------------------------------------------------------------
  // Limits on pattern counts
  // --------------------------------------------------------------------------

  localparam int LOCK_TOLERANCE     = 1;     // counts in 256, sampling of the Gray count
  localparam int COUNT_ERROR        = 5;     // more is above 2% of 256
  localparam int MONITOR_TOLERANCE  = 5;     // more is above 0.5% of 1024
  localparam int RESTART_LIMIT      = 3;

  // Passes of calibration at most. Calibrations of the model ended in 2 to 5
  // passes or dithered: a code that moves between two neighbours on every
  // pass ends on one of them at the limit.
  localparam int PASS_LIMIT         = 8;

  // FBCLK cycles with no toggle of either half-amplitude comparator
  localparam int LOSS_CYCLES        = 8;

  // --------------------------------------------------------------------------
  // Preset tap from the band-search count at tap 1
  // --------------------------------------------------------------------------

  // Thresholds on the count at tap 1, from the tuning curves of every corner
  localparam logic [COUNT_WIDTH-1:0] TAP3_BELOW_720 = 12'd238;
  localparam logic [COUNT_WIDTH-1:0] TAP2_BELOW_720 = 12'd248;
  localparam logic [COUNT_WIDTH-1:0] TAP1_BELOW_720 = 12'd264;
  localparam logic [COUNT_WIDTH-1:0] TAP3_BELOW_960 = 12'd238;
  localparam logic [COUNT_WIDTH-1:0] TAP2_BELOW_960 = 12'd248;
  localparam logic [COUNT_WIDTH-1:0] TAP1_BELOW_960 = 12'd264;

  function automatic logic [1:0] preset_tap(input logic mode, input logic [COUNT_WIDTH-1:0] count);
    logic [COUNT_WIDTH-1:0] tap3_below;
    logic [COUNT_WIDTH-1:0] tap2_below;
    logic [COUNT_WIDTH-1:0] tap1_below;
    tap3_below = mode ? TAP3_BELOW_960 : TAP3_BELOW_720;
    tap2_below = mode ? TAP2_BELOW_960 : TAP2_BELOW_720;
    tap1_below = mode ? TAP1_BELOW_960 : TAP1_BELOW_720;
    if (count < tap3_below)
      return 2'd3;
    if (count < tap2_below)
      return 2'd2;
    if (count < tap1_below)
      return 2'd1;
    return 2'd0;
  endfunction

  // --------------------------------------------------------------------------
  // Register reset values
  // --------------------------------------------------------------------------

  localparam logic [2:0] BAND_RESET = 3'd4;
  localparam logic [1:0] TAP_RESET  = 2'd1;
  localparam logic [6:0] TRIM_RESET = 7'd64;
  localparam logic [1:0] ICP_RESET  = 2'd1;

endpackage
