// ============================================================================
// sequencer.sv    start-up, band search, alignment, lock and self-test
// ============================================================================

`timescale 1ns / 1ps

module sequencer
  import hebedge_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   chip_rst_n,
  input  logic                   core_rst_n,
  input  logic                   fbclk,
  input  logic [COUNT_WIDTH-1:0] completions_gray,

  input  logic                   mode_request,
  input  logic                   search_enable,
  input  logic                   calibrate_enable,
  input  logic                   rerun,
  input  logic [2:0]             band_start,
  input  logic [1:0]             tap_start,

  input  logic                   calibrated,
  input  logic                   trim_limit,

  output logic                   mode,
  output logic                   sync,
  output logic                   rstb,
  output logic                   pfd_arm,
  output logic                   preset,
  output logic [2:0]             band,
  output logic [1:0]             tap,
  output logic                   lock,
  output logic                   calibrate,
  output logic                   trim_load,

  output logic                   selftest_done,
  output logic                   selftest_pass,
  output logic                   frequency_flag,
  output logic [3:0]             state_code,
  output logic [1:0]             restarts
);

  typedef enum logic [3:0] {
    IDLE    = 4'd0,
    RESET   = 4'd1,
    SEARCH  = 4'd2,
    PRESET  = 4'd3,
    RESTART = 4'd4,
    ACQUIRE = 4'd5,
    LOCKED  = 4'd6,
    GIVE_UP = 4'd7
  } state_t;

  state_t state;

  assign state_code = state;

  // --------------------------------------------------------------------------
  // Pattern count and FBCLK level at REF0's rise
  // --------------------------------------------------------------------------

  logic [COUNT_WIDTH-1:0] gray;
  logic [COUNT_WIDTH-1:0] binary;
  logic [COUNT_WIDTH-1:0] count;
  logic                   fb_high;

  synchroniser #(.WIDTH(COUNT_WIDTH)) u_gray (
    .clk, .rst_n (core_rst_n), .d (completions_gray), .q (gray)
  );

  synchroniser #(.WIDTH(1)) u_fbclk (
    .clk, .rst_n (core_rst_n), .d (fbclk), .q (fb_high)
  );

  always_comb
    for (int i = 0; i < COUNT_WIDTH; i++)
      binary[i] = ^(gray >> i);

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n)
      count <= '0;
    else
      count <= binary;

  // --------------------------------------------------------------------------
  // FBCLK watchdog
  // --------------------------------------------------------------------------

  logic [COUNT_WIDTH-1:0] count_last;
  logic [4:0]             still_cycles;
  logic                   stalled;

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      count_last   <= '0;
      still_cycles <= '0;
    end else begin
      count_last <= count;
      if (count != count_last || state == RESET || state == IDLE)
        still_cycles <= '0;
      else if (!stalled)
        still_cycles <= still_cycles + 1'b1;
    end

  assign stalled = (still_cycles >= WATCHDOG_CYCLES);

  // --------------------------------------------------------------------------
  // Requests for a new sequence
  // --------------------------------------------------------------------------

  logic rerun_seen;
  logic need_search;
  logic fresh;
  logic fresh_request;
  logic active;

  assign active        = (state != IDLE);
  assign fresh_request = active && (mode_request != mode || rerun != rerun_seen);

  // --------------------------------------------------------------------------
  // Counts over the present window
  // --------------------------------------------------------------------------

  logic [10:0]            timer;
  logic [COUNT_WIDTH-1:0] snapshot;
  logic [COUNT_WIDTH-1:0] measured;
  logic [COUNT_WIDTH-1:0] error;

  assign measured = count - snapshot;
  assign error    = (measured >= COUNT_WIDTH'(WINDOW)) ? measured - COUNT_WIDTH'(WINDOW)
                                                       : COUNT_WIDTH'(WINDOW) - measured;

  // --------------------------------------------------------------------------
  // Band search
  // --------------------------------------------------------------------------

  logic [2:0]             search_band;
  logic [2:0]             best_band;
  logic [COUNT_WIDTH-1:0] best_count;
  logic [COUNT_WIDTH-1:0] best_error;
  logic                   take;
  logic [2:0]             chosen_band;
  logic [COUNT_WIDTH-1:0] chosen_count;
  logic                   search_end;
  logic                   search_last;

  assign take         = (search_band == 3'd0) || (error < best_error);
  assign chosen_band  = take ? search_band : best_band;
  assign chosen_count = take ? measured : best_count;
  assign search_end   = (state == SEARCH) && (timer == 11'(SETTLE_CYCLES + WINDOW));
  assign search_last  = search_end && search_band == 3'd7;

  // --------------------------------------------------------------------------
  // Closed-loop checks
  // --------------------------------------------------------------------------

  logic [5:0]             blank;
  logic                   checking;
  logic                   slip;
  logic                   window_end;
  logic                   count_bad;
  logic                   count_good;

  assign checking   = (state == ACQUIRE || state == LOCKED) && blank == 6'(BLANKING);
  assign slip       = checking && !fb_high;
  assign window_end = checking && timer == 11'(WINDOW);
  assign count_bad  = window_end && error > COUNT_WIDTH'(COUNT_ERROR);
  assign count_good = window_end && error <= COUNT_WIDTH'(LOCK_TOLERANCE);

  // --------------------------------------------------------------------------
  // Frequency monitor of the self-test
  // --------------------------------------------------------------------------

  logic                   monitoring;
  logic [10:0]            monitor_timer;
  logic [COUNT_WIDTH-1:0] monitor_snapshot;
  logic [COUNT_WIDTH-1:0] monitor_count;
  logic [COUNT_WIDTH-1:0] monitor_error;
  logic                   monitor_end;
  logic                   monitor_in_lock;
  logic                   lock_lost;

  assign monitor_count = count - monitor_snapshot;
  assign monitor_error = (monitor_count >= COUNT_WIDTH'(MONITOR_WINDOW))
                       ? monitor_count - COUNT_WIDTH'(MONITOR_WINDOW)
                       : COUNT_WIDTH'(MONITOR_WINDOW) - monitor_count;
  assign monitor_end   = monitoring && monitor_timer == 11'(MONITOR_WINDOW);
  assign lock_lost     = (state == LOCKED) && (slip || (window_end && !count_good));

  assign selftest_pass = selftest_done && monitor_in_lock && !frequency_flag
                      && !trim_limit && (calibrated || !calibrate_enable);

  // --------------------------------------------------------------------------
  // State machine
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      state            <= IDLE;
      timer            <= '0;
      snapshot         <= '0;
      sync             <= 1'b0;
      pfd_arm          <= 1'b0;
      preset           <= 1'b1;
      lock             <= 1'b0;
      blank            <= '0;
      restarts         <= '0;
      search_band      <= '0;
      best_band        <= '0;
      best_count       <= '0;
      best_error       <= '0;
      monitoring       <= 1'b0;
      monitor_timer    <= '0;
      monitor_snapshot <= '0;
      monitor_in_lock  <= 1'b0;
      selftest_done    <= 1'b0;
      frequency_flag   <= 1'b0;
    end else begin
      sync <= 1'b0;

      if (state == IDLE || fresh_request || (stalled && state != RESET) || count_bad) begin
        state      <= RESET;
        timer      <= '0;
        pfd_arm    <= 1'b0;
        preset     <= 1'b1;
        lock       <= 1'b0;
        restarts   <= '0;
        monitoring <= 1'b0;
        if (fresh_request || state == LOCKED) begin
          selftest_done  <= 1'b0;
          frequency_flag <= 1'b0;
        end
      end else begin
        case (state)

          RESET: begin
            timer <= timer + 1'b1;
            if (timer == 11'(RESET_CYCLES - 1)) begin
              timer       <= '0;
              search_band <= '0;
              if (need_search && search_enable)
                state <= SEARCH;
              else
                state <= PRESET;
            end
          end

          SEARCH: begin
            timer <= timer + 1'b1;
            if (timer == 11'(SETTLE_CYCLES))
              snapshot <= count;
            if (search_end) begin
              timer      <= '0;
              best_band  <= chosen_band;
              best_count <= chosen_count;
              best_error <= take ? error : best_error;
              if (search_last)
                state <= PRESET;
              else
                search_band <= search_band + 1'b1;
            end
          end

          PRESET: begin
            timer <= timer + 1'b1;
            if (timer == 11'(PRESET_CYCLES - 1)) begin
              timer <= '0;
              state <= RESTART;
            end
          end

          // The divider captures sync at the next REF0 rise and releases the
          // PFD itself one VCO clock after that capture, if pfd_arm is high
          // then. pfd_arm rises with sync, a whole REF0 period ahead of the
          // capture, so it is a static level at the release and no path runs
          // from this flop into the release instant.
          RESTART: begin
            timer <= timer + 1'b1;
            if (timer == 11'd0) begin
              sync    <= 1'b1;
              pfd_arm <= 1'b1;
            end else begin
              timer  <= '0;
              preset <= 1'b0;
              blank  <= '0;
              state  <= ACQUIRE;
            end
          end

          ACQUIRE, LOCKED: begin
            if (blank != 6'(BLANKING))
              blank <= blank + 1'b1;

            if (!checking) begin
              timer    <= 11'd1;
              snapshot <= count;
            end else if (window_end) begin
              timer    <= 11'd1;
              snapshot <= count;
            end else begin
              timer <= timer + 1'b1;
            end

            if (slip) begin
              lock       <= 1'b0;
              pfd_arm    <= 1'b0;
              monitoring <= 1'b0;
              timer      <= '0;
              if (restarts == 2'(RESTART_LIMIT - 1)) begin
                restarts      <= '0;
                monitor_timer <= '0;
                state         <= GIVE_UP;
              end else begin
                restarts <= restarts + 1'b1;
                state    <= RESTART;
              end
            end else if (window_end && state == ACQUIRE && count_good) begin
              lock     <= 1'b1;
              restarts <= '0;
              state    <= LOCKED;
            end else if (window_end && state == LOCKED && !count_good) begin
              lock       <= 1'b0;
              monitoring <= 1'b0;
              state      <= ACQUIRE;
            end

            // A verdict belongs to one lock and clears as lock is taken or lost.
            // The verdict of a give-up stands until then.
            if (lock_lost || (window_end && state == ACQUIRE && count_good)) begin
              selftest_done  <= 1'b0;
              frequency_flag <= 1'b0;
            end

            // self-test once calibration has finished
            if (state == LOCKED && !lock_lost && !monitoring && !selftest_done
                && (calibrated || !calibrate_enable)) begin
              monitoring       <= 1'b1;
              monitor_timer    <= 11'd1;
              monitor_snapshot <= count;
            end else if (monitoring && !lock_lost) begin
              monitor_timer <= monitor_timer + 1'b1;
              if (monitor_end) begin
                monitoring      <= 1'b0;
                selftest_done   <= 1'b1;
                monitor_in_lock <= 1'b1;
                frequency_flag  <= monitor_error > COUNT_WIDTH'(MONITOR_TOLERANCE);
              end
            end
          end

          // After the third failed restart the loop gets one more restart and
          // a monitor window before the new search, so a loop that is off
          // frequency is measured. The divider opens the PFD only at a
          // restart, so sync goes out with pfd_arm as in RESTART.
          GIVE_UP: begin
            if (monitor_timer == 11'd0) begin
              sync             <= 1'b1;
              pfd_arm          <= 1'b1;
              monitor_snapshot <= count;
            end
            monitor_timer <= monitor_timer + 1'b1;
            if (monitor_timer == 11'(MONITOR_WINDOW)) begin
              selftest_done   <= 1'b1;
              monitor_in_lock <= 1'b0;
              frequency_flag  <= monitor_error > COUNT_WIDTH'(MONITOR_TOLERANCE);
              pfd_arm         <= 1'b0;
              preset          <= 1'b1;
              timer           <= '0;
              state           <= RESET;
            end
          end

          default: state <= RESET;

        endcase
      end
    end

  // --------------------------------------------------------------------------
  // Codes, mode and divider reset, kept through a loss of reference
  // --------------------------------------------------------------------------

  logic [2:0] band_kept;
  logic [1:0] tap_kept;
  logic       divider_run;
  logic       reset_end;

  assign reset_end = (state == RESET) && timer == 11'(RESET_CYCLES - 1) && !fresh_request
                  && !stalled && !count_bad;

  always_ff @(posedge clk or negedge chip_rst_n)
    if (!chip_rst_n) begin
      mode        <= 1'b1;
      rerun_seen  <= 1'b0;
      need_search <= 1'b1;
      fresh       <= 1'b1;
      band_kept   <= BAND_RESET;
      tap_kept    <= TAP_RESET;
      divider_run <= 1'b1;
      band        <= BAND_RESET;
      tap         <= TAP_RESET;
    end else begin
      divider_run <= (state != RESET);
      band        <= (state == SEARCH) ? search_band : band_kept;
      tap         <= (state == SEARCH) ? 2'd1 : tap_kept;

      if (fresh_request) begin
        mode        <= mode_request;
        rerun_seen  <= rerun;
        need_search <= 1'b1;
        fresh       <= 1'b1;
      end else if ((stalled && active && state != RESET) || count_bad
                   || (state == GIVE_UP && monitor_timer == 11'(MONITOR_WINDOW))) begin
        need_search <= 1'b1;
      end else if (reset_end) begin
        fresh <= 1'b0;
        if (need_search && !search_enable) begin
          band_kept   <= band_start;
          tap_kept    <= tap_start;
          need_search <= 1'b0;
        end
      end else if (search_last) begin
        band_kept   <= chosen_band;
        tap_kept    <= preset_tap(mode, chosen_count);
        need_search <= 1'b0;
      end
    end

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------

  // The divider reset is released by rst_n itself, so FBCLK runs from the VCO
  // and the loss detector works with no reference. divider_run is held at 1
  // through the chip reset and rst_n is steady while it moves, so only one
  // input changes at a time and rstb cannot glitch. The divider retimes the
  // release to its own clock.
  assign rstb = rst_n && divider_run;

  assign calibrate = (state == LOCKED) && calibrate_enable;
  assign trim_load = reset_end && fresh;

endmodule
