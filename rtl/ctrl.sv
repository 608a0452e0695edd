// =============================================================================
// ctrl.sv            start-up, calibration and lock controller
// =============================================================================
`timescale 1ns / 1ps

module ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [3:0] cnt,
  input  logic       stby_req,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic [4:0] b,
  output logic [4:0] d,
  output logic [5:0] f,
  output logic [1:0] g,
  output logic       pre,
  output logic       en_bias, en_osc, en_inj, en_div, en_pump, en_out,
  output logic       lock,
  output logic       cal_fail
);

  // ===========================================================================
  // States and constants
  // ===========================================================================
  typedef enum logic [3:0] {
    START     = 4'd0,
    BAND      = 4'd1,
    CAL       = 4'd2,
    REBAND    = 4'd3,
    FINE      = 4'd4,
    TRACK     = 4'd5,
    STBY_FINE = 4'd6,
    STBY_HOLD = 4'd7,
    WAKE      = 4'd8
  } state_t;

  // CAL steps
  localparam logic [3:0] CAL_START  = 4'd0;
  localparam logic [3:0] CAL_FLOOR  = 4'd1;
  localparam logic [3:0] CAL_COARSE = 4'd2;
  localparam logic [3:0] CAL_FIRST  = 4'd3;
  localparam logic [3:0] CAL_FLANK  = 4'd4;
  localparam logic [3:0] CAL_PEAK   = 4'd5;
  localparam logic [3:0] CAL_FINE   = 4'd6;
  localparam logic [3:0] CAL_PICK   = 4'd7;

  // reading lengths (REF cycles)
  localparam logic [8:0] M_BAND  = 9'd64;
  localparam logic [8:0] M_FINE  = 9'd128;
  localparam logic [8:0] M_GAIN  = 9'd128;
  localparam logic [8:0] M_FLOOR = 9'd256;

  // reading error of a gain, in half counts
  localparam logic signed [13:0] GAIN_TOLERANCE = 14'sd4;

  localparam int ENTRIES  = 18;
  localparam int LOCK_RUN = 256;

  // ===========================================================================
  // Reset synchronizer
  // ===========================================================================
  // Reset is asserted at once and released on the second REF edge. A release
  // while REF is stopped holds the logic in reset until REF runs.
  logic [1:0] reset_pipe;
  logic       rst_sync_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign rst_sync_n = reset_pipe[1];

  // ===========================================================================
  // Register block
  // ===========================================================================
  logic       reg_enable, reg_standby, restart;
  logic       ovr_b, ovr_d, ovr_f, open_loop;
  logic [4:0] reg_b, reg_d;
  logic [5:0] reg_f;
  logic [1:0] reg_g;
  logic [7:0] start_bias, start_osc, start_path;
  logic [7:0] settle_preset, settle_code;
  // watchdog in units of 32 REF cycles, floor in half counts of M = 128
  logic [7:0] watchdog_limit, gain_floor;

  state_t     state;
  logic [7:0] gain_status;
  logic       no_count;

  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      reg_enable     <= 1'b1;
      reg_standby    <= 1'b0;
      restart        <= 1'b0;
      {open_loop, ovr_f, ovr_d, ovr_b} <= 4'b0000;
      reg_b          <= 5'd16;
      reg_d          <= 5'd0;
      reg_f          <= 6'd32;
      reg_g          <= 2'd1;
      start_bias     <= 8'd16;
      start_osc      <= 8'd64;
      start_path     <= 8'd16;
      settle_preset  <= 8'd50;
      settle_code    <= 8'd8;
      watchdog_limit <= 8'd32;
      gain_floor     <= 8'd4;
    end else begin
      restart <= 1'b0;
      if (we)
        case (addr)
          4'h0: {restart, reg_standby, reg_enable} <= wdata[2:0];
          4'h1: {open_loop, ovr_f, ovr_d, ovr_b}   <= wdata[3:0];
          4'h2: reg_b          <= wdata[4:0];
          4'h3: reg_d          <= wdata[4:0];
          4'h4: reg_f          <= wdata[5:0];
          4'h5: reg_g          <= wdata[1:0];
          4'h6: start_bias     <= wdata;
          4'h7: start_osc      <= wdata;
          4'h8: start_path     <= wdata;
          4'h9: settle_preset  <= wdata;
          4'ha: settle_code    <= wdata;
          4'hb: watchdog_limit <= wdata;
          4'hc: gain_floor     <= wdata;
          default: ;
        endcase
    end

  // read back, one REF cycle after addr
  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n) rdata <= 8'h00;
    else
      case (addr)
        4'h0:    rdata <= {6'b0, reg_standby, reg_enable};
        4'h1:    rdata <= {4'b0, open_loop, ovr_f, ovr_d, ovr_b};
        4'h2:    rdata <= {3'b0, b};
        4'h3:    rdata <= {3'b0, d};
        4'h4:    rdata <= {2'b0, f};
        4'h5:    rdata <= {6'b0, reg_g};
        4'h6:    rdata <= start_bias;
        4'h7:    rdata <= start_osc;
        4'h8:    rdata <= start_path;
        4'h9:    rdata <= settle_preset;
        4'ha:    rdata <= settle_code;
        4'hb:    rdata <= watchdog_limit;
        4'hc:    rdata <= gain_floor;
        4'hd:    rdata <= {1'b0, no_count, cal_fail, lock, state};
        4'he:    rdata <= gain_status;
        default: rdata <= 8'h00;
      endcase

  // ===========================================================================
  // Count front end
  // ===========================================================================
  // cnt is sampled without a synchronizer, a half-cycle path. The divider
  // launches it near REF fall and it is stable at REF rise. The advance is the
  // signed step of the count over one REF cycle, (f_osc/2 - 16 f_ref)/f_ref.
  logic [3:0]        cnt_now, cnt_last;
  logic [3:0]        step;
  logic signed [4:0] advance;

  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      cnt_now  <= 4'd0;
      cnt_last <= 4'd0;
    end else begin
      cnt_now  <= cnt;
      cnt_last <= cnt_now;
    end

  assign step    = cnt_now - cnt_last;
  assign advance = {step[3], step};

  // standby request synchronizer
  logic [1:0] standby_pipe;
  logic       standby;

  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n) standby_pipe <= 2'b00;
    else             standby_pipe <= {standby_pipe[0], stby_req};

  assign standby = standby_pipe[1] | reg_standby;

  // ===========================================================================
  // Frequency reading
  // ===========================================================================
  // The settle count is lengthened by two cycles for the code's output flop and
  // the two count samples. The first advance summed then lies wholly after the
  // code change.
  logic                read_start;
  logic [7:0]          read_settle;
  logic [8:0]          read_length;
  logic                read_busy, read_done;
  logic [8:0]          read_timer, read_left;
  logic signed [12:0]  read_sum;

  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      read_busy  <= 1'b0;
      read_done  <= 1'b0;
      read_timer <= 9'd0;
      read_left  <= 9'd0;
      read_sum   <= 13'sd0;
    end else begin
      read_done <= 1'b0;
      if (read_start) begin
        read_busy  <= 1'b1;
        read_timer <= {1'b0, read_settle} + 9'd2;
        read_left  <= read_length;
        read_sum   <= 13'sd0;
      end else if (read_busy) begin
        if (read_timer != 9'd0)
          read_timer <= read_timer - 9'd1;
        else begin
          read_sum  <= read_sum + 13'(advance);
          read_left <= read_left - 9'd1;
          if (read_left == 9'd1) begin
            read_busy <= 1'b0;
            read_done <= 1'b1;
          end
        end
      end
    end

  // ===========================================================================
  // Sequencer
  // ===========================================================================
  logic [3:0]  phase;
  logic [8:0]  timer;
  logic [4:0]  b_code, d_code;
  logic [5:0]  f_code;
  logic        fail_flag, gain_negative;

  // shared binary search
  logic [2:0]         search_bit;
  logic [5:0]         search_base, search_try;
  logic               search_tail;
  logic [5:0]         best_code;
  logic [12:0]        best_error;
  logic               best_valid;
  logic [12:0]        read_error;
  logic               search_keep, search_better;
  logic [5:0]         search_kept, search_best, search_next;
  logic               search_band, code_lowers;
  logic signed [12:0] first_sum;
  logic               count_alive, count_moved;

  // calibration
  logic signed [12:0] floor_sum;
  logic signed [13:0] gain_list [0:ENTRIES-1];
  logic [4:0]         code_list [0:ENTRIES-1];
  logic [4:0]         entries, scan;
  logic signed [13:0] gain_new, gain_max, line_max, window_max;
  logic [2:0]         peak_index, window_index;
  logic               global_pending;
  logic [5:0]         fine_code, fine_last, fine_floor;
  logic [4:0]         pick;

  // tracking
  logic signed [4:0]  drift, drift_next;
  logic [7:0]         lock_run;

  // watchdog
  state_t             state_last;
  logic [3:0]         phase_last;
  logic [12:0]        watch;
  logic               watched, expired;

  // search decision
  assign read_error    = read_sum[12] ? 13'(-read_sum) : 13'(read_sum);
  assign search_band   = (state == BAND) || (state == REBAND);
  assign code_lowers   = search_band || gain_negative;
  assign search_keep   = code_lowers ? (read_sum > 13'sd0) : (read_sum < 13'sd0);
  assign search_kept   = search_keep ? search_try : search_base;
  assign search_better = !best_valid || (read_error < best_error);
  assign search_best   = search_better ? search_try : best_code;
  assign search_next   = (search_bit == 3'd0) ? 6'd0
                       : search_kept | (6'd1 << (search_bit - 3'd1));
  assign count_moved   = count_alive || (best_valid && read_sum != first_sum);

  // gain of the current reading, in half counts of M = 128
  assign gain_new = 14'(2 * 14'(read_sum)) - 14'(floor_sum);

  // CAL's coarse codes 0, 4 .. 28
  function automatic logic is_coarse(input logic [5:0] code);
    return code[1:0] == 2'b00 && code <= 6'd28;
  endfunction

  // ---------------------------------------------------------------------------
  // first peak of the coarse line codes
  // ---------------------------------------------------------------------------
  // Code 0 is the bypass and not a point of the line, so peaks are sought among
  // the line codes 4 to 28 (entries 1 to 7). The line spans a period or more,
  // and a peak one period earlier has a shorter path that drifts less with
  // temperature. The first local peak that is positive and at least a quarter of
  // the best is searched first. The best is searched only when the first reads
  // lower by more than the reading error.
  logic signed [13:0] scan_gain, scan_left, scan_right;
  logic               first_peak;

  assign scan_gain  = gain_list[scan];
  assign scan_left  = gain_list[scan - 5'd1];
  assign scan_right = gain_list[scan + 5'd1];
  assign first_peak = (scan == 5'd1 || scan_gain >= scan_left)
                   && (scan == 5'd7 || scan_gain >= scan_right)
                   && scan_gain > 14'sd0 && scan_gain >= (line_max >>> 2);

  // ---------------------------------------------------------------------------
  // peak placed by a parabola through a coarse line code and its flanks
  // ---------------------------------------------------------------------------
  // An offset of exactly one half or three halves of a code rounds to the even
  // code.
  logic signed [15:0] flank_left, flank_mid, flank_right;
  logic signed [17:0] flank_slope, flank_curve, slope_held, curve_held, slope_abs4;
  logic               slope_negative;
  logic [1:0]         peak_shift;
  logic signed [6:0]  peak_code;
  logic [5:0]         fine_low, fine_high;

  assign flank_left     = 16'(gain_list[5'(window_index) - 5'd1]);
  assign flank_mid      = 16'(gain_list[5'(window_index)]);
  assign flank_right    = 16'(gain_list[5'(window_index) + 5'd1]);
  assign flank_slope    = 18'(flank_right) - 18'(flank_left);
  assign flank_curve    = 18'(2 * 18'(flank_mid)) - 18'(flank_left) - 18'(flank_right);
  assign slope_negative = slope_held[17];
  assign slope_abs4     = slope_negative ? -(slope_held <<< 2) : slope_held <<< 2;

  // slope and curve are held a cycle (CAL_FLANK) to split the path
  always_comb begin
    if (curve_held <= 18'sd0 || slope_abs4 <= curve_held)
      peak_shift = 2'd0;
    else if (slope_abs4 < 18'(3 * curve_held))
      peak_shift = 2'd1;
    else
      peak_shift = 2'd2;

    peak_code = slope_negative  ? 7'({window_index, 2'b00}) - 7'(peak_shift)
                                : 7'({window_index, 2'b00}) + 7'(peak_shift);
    if (window_index == 3'd1) begin
      fine_low  = 6'd1;
      fine_high = 6'd6;
    end else if (window_index == 3'd7) begin
      fine_low  = 6'd26;
      fine_high = 6'd31;
    end else begin
      fine_low  = 6'(peak_code - 7'sd2);
      fine_high = 6'(peak_code + 7'sd2);
    end
  end

  // ---------------------------------------------------------------------------
  // state machine
  // ---------------------------------------------------------------------------
  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state          <= START;
      phase          <= 4'd0;
      timer          <= 9'd16;
      read_start     <= 1'b0;
      read_settle    <= 8'd0;
      read_length    <= M_BAND;
      b_code         <= 5'd16;
      d_code         <= 5'd0;
      f_code         <= 6'd32;
      lock           <= 1'b0;
      fail_flag      <= 1'b0;
      gain_negative  <= 1'b0;
      no_count       <= 1'b0;
      first_sum      <= 13'sd0;
      count_alive    <= 1'b0;
      search_bit     <= 3'd0;
      search_base    <= 6'd0;
      search_try     <= 6'd0;
      search_tail    <= 1'b0;
      best_code      <= 6'd0;
      best_error     <= 13'd0;
      best_valid     <= 1'b0;
      floor_sum      <= 13'sd0;
      entries        <= 5'd0;
      scan           <= 5'd0;
      gain_max       <= 14'sd0;
      line_max       <= 14'sd0;
      peak_index     <= 3'd1;
      window_index   <= 3'd1;
      window_max     <= 14'sd0;
      global_pending <= 1'b0;
      fine_floor     <= 6'd0;
      slope_held     <= 18'sd0;
      curve_held     <= 18'sd0;
      fine_code      <= 6'd0;
      fine_last      <= 6'd0;
      pick           <= 5'd0;
      gain_status    <= 8'd0;
      drift          <= 5'sd0;
      lock_run       <= 8'd0;
      for (int i = 0; i < ENTRIES; i++) begin
        gain_list[i] <= 14'sd0;
        code_list[i] <= 5'd0;
      end
    end else begin
      read_start <= 1'b0;

      if (!reg_enable || restart) begin
        state <= START;
        phase <= 4'd0;
        timer <= 9'd16;
        lock  <= 1'b0;
      end else if (expired) begin
        state <= BAND;
        phase <= 4'd0;
        lock  <= 1'b0;
      end else
        case (state)

          // -------------------------------------------------------------------
          // START, enables in turn
          // -------------------------------------------------------------------
          START:
            if (timer != 9'd0)
              timer <= timer - 9'd1;
            else if (phase == 4'd3) begin
              state <= BAND;
              phase <= 4'd0;
            end else begin
              phase <= phase + 4'd1;
              case (phase)
                4'd0:    timer <= {1'b0, start_bias};
                4'd1:    timer <= {1'b0, start_osc};
                default: timer <= {1'b0, start_path};
              endcase
            end

          // -------------------------------------------------------------------
          // searches of b (BAND, REBAND) and f (FINE, STBY_FINE)
          // -------------------------------------------------------------------
          BAND, REBAND, FINE, STBY_FINE:
            if (phase == 4'd0) begin
              phase       <= 4'd1;
              search_tail <= 1'b0;
              best_valid  <= 1'b0;
              count_alive <= 1'b0;
              search_base <= 6'd0;
              read_start  <= 1'b1;
              if (state == BAND || state == REBAND) begin
                if (state == BAND) d_code <= 5'd0;
                f_code      <= 6'd32;
                b_code      <= 5'd16;
                search_bit  <= 3'd4;
                search_try  <= 6'd16;
                read_settle <= settle_preset;
                read_length <= M_BAND;
              end else begin
                // after REBAND the preset already sits at f = 32
                f_code      <= 6'd32;
                search_bit  <= 3'd5;
                search_try  <= 6'd32;
                read_settle <= (state == FINE) ? settle_code : settle_preset;
                read_length <= M_FINE;
              end
            end else if (read_done) begin
              search_base <= search_kept;
              best_code   <= search_best;
              if (search_better) best_error <= read_error;
              if (!best_valid) first_sum <= read_sum;
              best_valid  <= 1'b1;
              count_alive <= count_moved;

              if (search_tail || (search_bit == 3'd0 && search_kept != 6'd0)) begin
                // done: keep the measured code of least error
                phase <= 4'd0;
                if (search_band) begin
                  b_code   <= search_best[4:0];
                  no_count <= !count_moved;
                  if (!count_moved) begin
                    // One reading for every bank code: no oscillator or no divider,
                    // so the blocks are started again.
                    state <= START;
                    timer <= 9'd16;
                  end else if (state == BAND)
                    state <= CAL;
                  else
                    state <= FINE;
                end else begin
                  f_code <= search_best;
                  if (state == FINE || !standby) begin
                    state    <= TRACK;
                    lock     <= 1'b0;
                    drift    <= 5'sd0;
                    lock_run <= 8'd0;
                  end else
                    state <= STBY_HOLD;
                end
              end else begin
                // next bit, or code 0 when every try was kept off
                if (search_bit == 3'd0) search_tail <= 1'b1;
                else                    search_bit  <= search_bit - 3'd1;
                search_try <= search_next;
                if (search_band) begin
                  b_code      <= search_next[4:0];
                  read_settle <= settle_code;
                end else begin
                  f_code      <= search_next;
                  read_settle <= settle_preset;
                end
                read_start <= 1'b1;
              end
            end

          // -------------------------------------------------------------------
          // CAL, gain f(63) - f(0) against delay code
          // -------------------------------------------------------------------
          CAL:
            case (phase)
              CAL_START: begin
                f_code      <= 6'd0;
                d_code      <= 5'd0;
                read_settle <= settle_preset;
                read_length <= M_FLOOR;
                read_start  <= 1'b1;
                entries     <= 5'd0;
                gain_max    <= 14'sh2000;
                fine_floor  <= 6'd0;
                phase       <= CAL_FLOOR;
              end

              CAL_FLOOR:
                if (read_done) begin
                  floor_sum   <= read_sum;
                  f_code      <= 6'd63;
                  d_code      <= 5'd0;
                  read_settle <= settle_preset;
                  read_length <= M_GAIN;
                  read_start  <= 1'b1;
                  phase       <= CAL_COARSE;
                end

              CAL_COARSE:
                if (read_done) begin
                  gain_list[entries] <= gain_new;
                  code_list[entries] <= d_code;
                  entries            <= entries + 5'd1;
                  if (gain_new > gain_max) gain_max <= gain_new;
                  if (entries == 5'd1 || (entries != 5'd0 && gain_new > line_max)) begin
                    line_max   <= gain_new;
                    peak_index <= entries[2:0];
                  end
                  if (d_code == 5'd28) begin
                    phase <= CAL_FIRST;
                    scan  <= 5'd1;
                  end else begin
                    d_code      <= d_code + 5'd4;
                    read_settle <= settle_code;
                    read_start  <= 1'b1;
                  end
                end

              CAL_FIRST:
                if (scan[2:0] == peak_index || first_peak) begin
                  window_index   <= scan[2:0];
                  window_max     <= scan_gain;
                  global_pending <= scan[2:0] != peak_index;
                  phase          <= CAL_FLANK;
                end else
                  scan <= scan + 5'd1;

              CAL_FLANK: begin
                slope_held <= flank_slope;
                curve_held <= flank_curve;
                phase      <= CAL_PEAK;
              end

              CAL_PEAK: begin
                fine_code <= (fine_low > fine_floor) ? fine_low : fine_floor;
                fine_last <= fine_high;
                phase     <= CAL_FINE;
              end

              CAL_FINE:
                if (read_done) begin
                  gain_list[entries] <= gain_new;
                  code_list[entries] <= d_code;
                  entries            <= entries + 5'd1;
                  if (gain_new > gain_max) gain_max <= gain_new;
                  if (gain_new > window_max) window_max <= gain_new;
                  fine_code <= fine_code + 6'd1;
                end else if (!read_busy && !read_start) begin
                  if (fine_code > fine_last && global_pending
                      && window_max < line_max - GAIN_TOLERANCE) begin
                    global_pending <= 1'b0;
                    window_index   <= peak_index;
                    fine_floor     <= fine_last + 6'd1;
                    phase          <= CAL_FLANK;
                  end else if (fine_code > fine_last) begin
                    phase <= CAL_PICK;
                    scan  <= 5'd0;
                    pick  <= 5'd31;
                  end else if (is_coarse(fine_code))
                    fine_code <= fine_code + 6'd1;
                  else begin
                    d_code      <= fine_code[4:0];
                    read_settle <= settle_code;
                    read_start  <= 1'b1;
                  end
                end

              // least code within the reading error of the best
              CAL_PICK:
                if (scan != entries) begin
                  if (gain_list[scan] >= gain_max - GAIN_TOLERANCE && code_list[scan] < pick)
                    pick <= code_list[scan];
                  scan <= scan + 5'd1;
                end else begin
                  // Without a usable gain FINE follows the sign read at code 0, so a
                  // part whose gain there is of the other sign still gets its preset.
                  if (gain_max <= $signed({6'b0, gain_floor})) begin
                    fail_flag     <= 1'b1;
                    d_code        <= 5'd0;
                    gain_negative <= gain_list[0] < 14'sd0;
                  end else begin
                    fail_flag     <= 1'b0;
                    d_code        <= pick;
                    gain_negative <= 1'b0;
                  end
                  // largest gain in counts, clipped to 8 bits
                  gain_status <= gain_max[13] ? 8'd0
                               : (gain_max[13:1] > 13'sd255) ? 8'd255 : 8'(gain_max[8:1]);
                  state <= REBAND;
                  phase <= 4'd0;
                end

              default: phase <= CAL_START;
            endcase

          // -------------------------------------------------------------------
          // TRACK and lock detection
          // -------------------------------------------------------------------
          // The count is judged by its summed advance, not by its value, because a
          // parked REF-to-carrier phase makes it dither by one.
          TRACK: begin
            drift <= drift_next;
            if (!lock) begin
              if (drift_next > 5'sd1 || drift_next < -5'sd1) begin
                drift    <= 5'sd0;
                lock_run <= 8'd0;
              end else if (lock_run == 8'(LOCK_RUN - 1)) begin
                lock  <= 1'b1;
                drift <= 5'sd0;
              end else
                lock_run <= lock_run + 8'd1;
            end else if (drift_next >= 5'sd3 || drift_next <= -5'sd3) begin
              lock  <= 1'b0;
              state <= BAND;
              phase <= 4'd0;
            end

            if (standby) begin
              lock  <= 1'b0;
              state <= STBY_FINE;
              phase <= 4'd0;
            end
          end

          // -------------------------------------------------------------------
          // standby hold and wake
          // -------------------------------------------------------------------
          STBY_HOLD:
            if (!standby) begin
              state <= WAKE;
              phase <= 4'd0;
              timer <= {1'b0, start_osc};
            end

          WAKE:
            if (timer != 9'd0)
              timer <= timer - 9'd1;
            else if (phase == 4'd0) begin
              phase <= 4'd1;
              timer <= {1'b0, start_path};
            end else begin
              state    <= TRACK;
              phase    <= 4'd0;
              lock     <= 1'b0;
              drift    <= 5'sd0;
              lock_run <= 8'd0;
            end

          default: begin
            state <= START;
            phase <= 4'd0;
            timer <= 9'd16;
            lock  <= 1'b0;
          end
        endcase
    end

  // at most 2 + 8 counts before TRACK acts on it
  assign drift_next = drift + advance;

  // ===========================================================================
  // Watchdog
  // ===========================================================================
  // Every wait except the standby hold and a held lock returns to BAND when it
  // outstays the limit. The count restarts at each state, step and reading, so
  // the limit bounds a single wait. A reading takes at most 513 cycles, and a
  // limit of 0 disables the watchdog.
  assign watched = !(state == STBY_HOLD) && !(state == TRACK && (lock || open_loop));
  assign expired = watch >= {watchdog_limit, 5'd0} && watchdog_limit != 8'd0;

  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state_last <= START;
      phase_last <= 4'd0;
      watch      <= 13'd0;
    end else begin
      state_last <= state;
      phase_last <= phase;
      if (state != state_last || phase != phase_last || read_start || !watched || expired)
        watch <= 13'd0;
      else if (watch != 13'h1fff)
        watch <= watch + 13'd1;
    end

  // ===========================================================================
  // Outputs
  // ===========================================================================
  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      b        <= 5'd16;
      d        <= 5'd0;
      f        <= 6'd32;
      g        <= 2'd1;
      pre      <= 1'b0;
      en_bias  <= 1'b0;
      en_osc   <= 1'b0;
      en_inj   <= 1'b0;
      en_div   <= 1'b0;
      en_pump  <= 1'b0;
      en_out   <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      b        <= ovr_b ? reg_b : b_code;
      d        <= ovr_d ? reg_d : d_code;
      f        <= ovr_f ? reg_f : f_code;
      g        <= reg_g;
      cal_fail <= fail_flag;
      case (state)
        START: begin
          en_bias <= phase >= 4'd1;
          pre     <= phase >= 4'd1;
          en_osc  <= phase >= 4'd2;
          en_inj  <= phase >= 4'd3;
          en_div  <= phase >= 4'd3;
          en_out  <= phase >= 4'd3;
          en_pump <= 1'b0;
        end
        BAND, CAL, REBAND, FINE, STBY_FINE: begin
          {en_bias, en_osc, en_inj, en_div, en_out} <= 5'b11111;
          pre     <= 1'b1;
          en_pump <= 1'b0;
        end
        TRACK: begin
          {en_bias, en_osc, en_inj, en_div, en_out} <= 5'b11111;
          pre     <= open_loop;
          en_pump <= !open_loop;
        end
        STBY_HOLD: begin
          {en_bias, en_osc, en_inj, en_div, en_out} <= 5'b10000;
          pre     <= 1'b1;
          en_pump <= 1'b0;
        end
        WAKE: begin
          en_bias <= 1'b1;
          en_osc  <= 1'b1;
          en_inj  <= phase >= 4'd1;
          en_div  <= phase >= 4'd1;
          en_out  <= phase >= 4'd1;
          pre     <= 1'b1;
          en_pump <= 1'b0;
        end
        default: begin
          {en_bias, en_osc, en_inj, en_div, en_out} <= 5'b00000;
          pre     <= 1'b0;
          en_pump <= 1'b0;
        end
      endcase
    end

endmodule
