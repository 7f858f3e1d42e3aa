// ============================================================================
// fbclk_domain.sv    pattern counter and reference monitor
// ============================================================================

`timescale 1ns / 1ps

module fbclk_domain
  import hebedge_pkg::*;
(
  input  logic                   fbclk,
  input  logic                   rst_n,
  input  logic                   high,
  input  logic                   low,
  output logic [COUNT_WIDTH-1:0] completions_gray,
  output logic                   ref_lost
);

  logic fb_rst_n;

  reset_synchroniser u_reset (
    .clk (fbclk),
    .rst_n,
    .q_n (fb_rst_n)
  );

  // --------------------------------------------------------------------------
  // Pattern completions, Gray coded for the REF0 domain
  // --------------------------------------------------------------------------

  logic [COUNT_WIDTH-1:0] completions;

  always_ff @(posedge fbclk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      completions      <= '0;
      completions_gray <= '0;
    end else begin
      completions      <= completions + 1'b1;
      completions_gray <= (completions + 1'b1) ^ ((completions + 1'b1) >> 1);
    end

  // --------------------------------------------------------------------------
  // Loss of reference
  // --------------------------------------------------------------------------

  // The half-amplitude comparators clock their own Gray counters. FBCLK may
  // run at half the reference rate or less during band search, and a toggle
  // flop sampled that slowly can alias to a constant level. A three-bit count
  // only aliases at a 400 ns FBCLK period, far below any band.
  logic [2:0] high_count;
  logic [2:0] high_gray;
  logic [2:0] low_count;
  logic [2:0] low_gray;
  logic       high_rst_n;
  logic       low_rst_n;

  // The comparators stop with the reference, so a reset asserted while it is
  // away holds both counters until the second rise of their own comparator
  // after it returns. The detector's first toggle then comes two reference
  // cycles later, and nothing else waits on it.
  reset_synchroniser u_high_reset (
    .clk (high),
    .rst_n,
    .q_n (high_rst_n)
  );

  reset_synchroniser u_low_reset (
    .clk (low),
    .rst_n,
    .q_n (low_rst_n)
  );

  always_ff @(posedge high or negedge high_rst_n)
    if (!high_rst_n) begin
      high_count <= '0;
      high_gray  <= '0;
    end else begin
      high_count <= high_count + 1'b1;
      high_gray  <= (high_count + 1'b1) ^ ((high_count + 1'b1) >> 1);
    end

  always_ff @(posedge low or negedge low_rst_n)
    if (!low_rst_n) begin
      low_count <= '0;
      low_gray  <= '0;
    end else begin
      low_count <= low_count + 1'b1;
      low_gray  <= (low_count + 1'b1) ^ ((low_count + 1'b1) >> 1);
    end

  logic [5:0] toggles;
  logic [5:0] toggles_last;
  logic [3:0] idle_cycles;

  synchroniser #(.WIDTH(6)) u_toggles (
    .clk   (fbclk),
    .rst_n (fb_rst_n),
    .d     ({high_gray, low_gray}),
    .q     (toggles)
  );

  // The detector starts lost, so a reference missing from power-up is
  // flagged, and only a toggle seen after reset clears it.
  always_ff @(posedge fbclk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      toggles_last <= '0;
      idle_cycles  <= '1;
      ref_lost     <= 1'b1;
    end else begin
      toggles_last <= toggles;
      if (toggles != toggles_last)
        idle_cycles <= '0;
      else if (idle_cycles != 4'hf)
        idle_cycles <= idle_cycles + 1'b1;
      ref_lost <= (idle_cycles >= LOSS_CYCLES);
    end

endmodule
