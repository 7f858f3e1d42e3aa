// ============================================================================
// hebedge_logic.sv    control logic of the hebedge PLL
// ============================================================================

`timescale 1ns / 1ps

module hebedge_logic
  import hebedge_pkg::*;
(
  input  logic       ref0,
  input  logic       fbclk,
  input  logic       high,
  input  logic       low,
  input  logic [5:0] bb,
  input  logic       rst_n,

  input  logic       sck,
  input  logic       csn,
  input  logic       mosi,
  output logic       miso,

  output logic       mode,
  output logic       sync,
  output logic       rstb,
  output logic       pfd_arm,
  output logic [2:0] band,
  output logic [6:0] trim_zero,
  output logic [6:0] trim_high,
  output logic [6:0] trim_low,
  output logic [1:0] icp,
  output logic       preset,
  output logic [1:0] tap,
  output logic       lock,
  output logic       ref_lost
);

  // --------------------------------------------------------------------------
  // Resets
  // --------------------------------------------------------------------------

  logic chip_rst_n;
  logic core_rst_n;

  reset_synchroniser u_chip_reset (
    .clk   (ref0),
    .rst_n,
    .q_n   (chip_rst_n)
  );

  reset_synchroniser u_core_reset (
    .clk   (ref0),
    .rst_n (rst_n && !ref_lost),
    .q_n   (core_rst_n)
  );

  // --------------------------------------------------------------------------
  // FBCLK domain
  // --------------------------------------------------------------------------

  logic [COUNT_WIDTH-1:0] completions_gray;

  fbclk_domain u_fbclk (
    .fbclk,
    .rst_n,
    .high,
    .low,
    .completions_gray,
    .ref_lost
  );

  // --------------------------------------------------------------------------
  // Sampler signs
  // --------------------------------------------------------------------------

  // Signs 0 to 2 settle in the first half of the cycle and are taken on
  // REF0's fall, signs 3 to 5 on the next rise. Edges 0 and 3 coincide with
  // REF0's rise and fall, so neither half is read on its own edge.
  logic [2:0] first_half;
  logic [5:0] captured;
  logic [5:0] signs;

  always_ff @(negedge ref0 or negedge core_rst_n)
    if (!core_rst_n)
      first_half <= '0;
    else
      first_half <= bb[2:0];

  always_ff @(posedge ref0 or negedge core_rst_n)
    if (!core_rst_n) begin
      captured <= '0;
      signs    <= '0;
    end else begin
      captured <= {bb[5:3], first_half};
      signs    <= captured;
    end

  // --------------------------------------------------------------------------
  // Registers
  // --------------------------------------------------------------------------

  logic       mode_request;
  logic [1:0] icp_request;
  logic       search_enable;
  logic       calibrate_enable;
  logic       rerun;
  logic [2:0] band_start;
  logic [1:0] tap_start;
  logic [6:0] zero_start;
  logic [6:0] high_start;
  logic [6:0] low_start;

  logic [7:0] status;
  logic [7:0] codes;
  logic [7:0] sequence_state;

  spi_registers u_registers (
    .sck,
    .csn,
    .mosi,
    .rst_n,
    .miso,
    .mode             (mode_request),
    .icp              (icp_request),
    .search_enable,
    .calibrate_enable,
    .rerun,
    .band             (band_start),
    .tap              (tap_start),
    .trim_zero        (zero_start),
    .trim_high        (high_start),
    .trim_low         (low_start),
    .status,
    .codes,
    .trim_zero_now    (trim_zero),
    .trim_high_now    (trim_high),
    .trim_low_now     (trim_low),
    .sequence_state
  );

  // --------------------------------------------------------------------------
  // Register values in the REF0 domain
  // --------------------------------------------------------------------------

  logic       mode_s;
  logic       search_s;
  logic       calibrate_s;
  logic       rerun_s;
  logic [2:0] band_s;
  logic [1:0] tap_s;
  logic [6:0] zero_s;
  logic [6:0] high_s;
  logic [6:0] low_s;

  // The SCK side changes a register only on the last rise of a write frame,
  // and frames are longer than a REF0 period, so every word is held long
  // enough to be seen twice.
  word_synchroniser #(.WIDTH(32), .RESET({1'b1, ICP_RESET, 1'b1, 1'b1, 1'b0, BAND_RESET, TAP_RESET,
                                         TRIM_RESET, TRIM_RESET, TRIM_RESET})) u_settings (
    .clk   (ref0),
    .rst_n (chip_rst_n),
    .d     ({mode_request, icp_request, search_enable, calibrate_enable, rerun, band_start,
             tap_start, zero_start, high_start, low_start}),
    .q     ({mode_s, icp, search_s, calibrate_s, rerun_s, band_s, tap_s, zero_s, high_s, low_s})
  );

  // --------------------------------------------------------------------------
  // Sequencer and calibration
  // --------------------------------------------------------------------------

  logic       calibrate;
  logic       trim_load;
  logic       calibrated;
  logic       trim_limit;
  logic       selftest_done;
  logic       selftest_pass;
  logic       frequency_flag;
  logic [3:0] state_code;
  logic [1:0] restarts;

  sequencer u_sequencer (
    .clk              (ref0),
    .rst_n,
    .chip_rst_n,
    .core_rst_n,
    .fbclk,
    .completions_gray,
    .mode_request     (mode_s),
    .search_enable    (search_s),
    .calibrate_enable (calibrate_s),
    .rerun            (rerun_s),
    .band_start       (band_s),
    .tap_start        (tap_s),
    .calibrated,
    .trim_limit,
    .mode,
    .sync,
    .rstb,
    .pfd_arm,
    .preset,
    .band,
    .tap,
    .lock,
    .calibrate,
    .trim_load,
    .selftest_done,
    .selftest_pass,
    .frequency_flag,
    .state_code,
    .restarts
  );

  calibration u_calibration (
    .clk        (ref0),
    .chip_rst_n,
    .core_rst_n,
    .load       (trim_load),
    .run        (calibrate),
    .signs,
    .zero_start (zero_s),
    .high_start (high_s),
    .low_start  (low_s),
    .trim_zero,
    .trim_high,
    .trim_low,
    .done       (calibrated),
    .trim_limit
  );

  // --------------------------------------------------------------------------
  // Status
  // --------------------------------------------------------------------------

  // Every bit crosses to SCK from a flop of its own domain. ref_lost is taken
  // straight from the FBCLK domain, because REF0 stops with the reference.
  logic [5:0] status_flags;
  logic       status_lock;

  always_ff @(posedge ref0 or negedge core_rst_n)
    if (!core_rst_n) begin
      status_flags <= '0;
      status_lock  <= 1'b0;
    end else begin
      status_flags <= {calibrated, frequency_flag, trim_limit, selftest_done && !selftest_pass,
                       selftest_pass, selftest_done};
      status_lock  <= lock;
    end

  assign status = {status_flags, ref_lost, status_lock};
  assign codes  = {mode, 1'b0, tap, 1'b0, band};
  assign sequence_state = {2'b00, restarts, state_code};

endmodule
