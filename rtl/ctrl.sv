// Start-up, calibration, lock detection and registers of the Waiquad PLL.
module ctrl #(
  parameter int TRIM_CONSTANT = 371
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       ck4,
  input  logic       fdiv,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       write,
  output logic [7:0] rdata,
  output logic       en_bias,
  output logic       en_cp,
  output logic       en_vco,
  output logic       en_pre,
  output logic       fast,
  output logic [2:0] sel,
  output logic [3:0] band,
  output logic [3:0] code,
  output logic [6:0] fs,
  input  logic       above,   // vz above tap 4, for tracking
  input  logic       below,   // vz below tap 2, for tracking
  input  logic       outside, // vz outside taps 1 to 5
  output logic       m3,
  output logic       m2,
  output logic [1:0] div,
  output logic       pfd_rst,
  output logic       gate,
  output logic       locked,
  output logic       cal_fail
);

  localparam int FAST_CYCLES    = 64;
  localparam int WAIT_CYCLES    = 1024;
  localparam int COARSE_LEAD    = 96;   // coarse fs starts this far before the wait ends
  localparam int PRESET_CYCLES  = 40;
  localparam int SETTLE_CYCLES  = 32;   // mirror-line filter after an fs step, fast high
  localparam int BAND_CYCLES    = 2;    // ring settling after a band step
  localparam int APPLY_CYCLES   = 4;    // covers the fdiv falling edge that loads the modulus
  localparam int ACQUIRE_CYCLES = 2048; // every acquisition, after a calibration or a write
  localparam int TRIES          = 3;    // acquisitions of one calibration, retries included
  localparam int CLEAR_WINDOWS  = 64;   // clean lock windows that end a loss without a calibration

  localparam logic [2:0] CENTRE_TAP = 3'd3;
  localparam logic [2:0] LOW_TAP    = 3'd1;
  localparam logic [2:0] HIGH_TAP   = 3'd5;
  localparam int         COUNT_BITS = 11;
  localparam logic [6:0] FS_MID     = 7'd64;
  localparam logic [6:0] FS_TOP     = 7'd127;

  typedef enum logic [3:0] {
    BIAS, WAIT, COARSE, PRESET, SEARCH, TRIM, TRIM_CODE, FINE, CLOSE, ACQUIRE, LOCKED, LOSS
  } state_t;

  // RESET
  logic rst_sync_n;

  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_sync_n));

  // COUNTERS
  // A window left running by a restart still ends with a done pulse, so a new window starts only
  // when the counter is ready and a done is taken only while measuring.
  logic                  measure_start, measure_long, measure_ready, measure_done;
  logic [COUNT_BITS-1:0] measured;
  logic [7:0]            fdiv_count;

  ck4_counter #(.WIDTH(COUNT_BITS)) ck4_count (
    .ref_clk, .rst_n(rst_sync_n), .rst_async_n(rst_n), .ck4,
    .start(measure_start), .long_window(measure_long), .ready(measure_ready), .done(measure_done),
    .count(measured)
  );

  fdiv_counter #(.WIDTH(8)) fdiv_count_unit (
    .ref_clk, .rst_n(rst_sync_n), .rst_async_n(rst_n), .fdiv, .count(fdiv_count)
  );

  // REGISTERS
  logic [4:0] modulus;          // register 0
  logic       force_band, force_code;
  logic [3:0] band_written, code_written;
  logic       bad_modulus;
  logic [3:0] lost_count;
  logic       start_request, control_write, modulus_write;
  logic       band_forced, code_forced;
  logic       modulus_valid;

  assign modulus_valid = wdata[7:4] == 4'b0001 && wdata[3:0] != 4'hF;
  assign modulus_write = write && addr == 3'd0 && modulus_valid;
  assign control_write = write && addr == 3'd1;
  assign start_request = control_write && wdata[0];
  // A start may set the force bits in the same write
  assign band_forced   = control_write ? wdata[1] : force_band;
  assign code_forced   = control_write ? wdata[2] : force_code;

  // STATE
  state_t                state;
  logic [10:0]           timer;
  logic [2:0]            step;
  logic                  measuring;
  logic [4:0]            target;
  logic [3:0]            kept;
  logic [COUNT_BITS-1:0] count_rejected;
  logic                  have_rejected;
  logic [COUNT_BITS-1:0] count_low, count_high;
  logic                  relock;
  logic [6:0]            good_cycles;
  logic [4:0]            window_timer;
  logic [7:0]            window_start, fdiv_last;
  logic                  window_outside; // vz outside taps 1 and 5 in some cycle of this window
  logic                  busy;
  logic                  fs_up, fine_checked;
  logic                  band_held, code_held; // forced at the start of this calibration
  logic                  gate_closing;         // gate dropped, the calibration starts next cycle
  logic [1:0]            expiries;             // of this calibration's acquisitions
  logic                  given_up;

  // TRIM RULE
  logic       trim_start, trim_done, trim_saturated;
  logic [3:0] trim_code;

  trim_rule #(.WIDTH(COUNT_BITS), .CONSTANT(TRIM_CONSTANT)) trim (
    .clk(ref_clk), .rst_n(rst_sync_n), .start(trim_start),
    .count_low, .count_high, .n(target),
    .done(trim_done), .code(trim_code), .saturated(trim_saturated)
  );

  // BAND REACH
  // A write while locked keeps the band when its 64-cycle target 16 N lies between the trim counts
  // at taps 1 and 5 narrowed by one tap step, moved by what fine fs added after the trim. Tracking
  // steps leave the reach where calibration put it, because fs has cancelled the drift since.
  logic signed [COUNT_BITS+1:0] fine_shift, reach_low, reach_high, reach_goal, tap_step;
  logic                         in_reach;

  assign reach_goal = $signed({4'b0, modulus, 4'b0});
  assign tap_step   = ($signed({2'b0, count_high}) - $signed({2'b0, count_low})) >>> 2;
  assign in_reach   = reach_goal >= reach_low && reach_goal <= reach_high;

  // BAND SEARCH DECISION
  logic [3:0]  keep_band, next_trial;
  logic [12:0] search_target;
  logic        below_target, upper_nearer, beyond_bands;
  logic        search_beyond;
  logic signed [13:0] above_margin, below_margin;

  assign search_target = {5'b0, target, 3'b0};
  assign below_target  = {2'b0, measured} < search_target;
  assign keep_band     = below_target ? band : kept;
  assign next_trial    = keep_band | (4'b0100 >> step);
  assign beyond_bands  = (band == 4'h0 && {2'b0, measured} > search_target)
                      || (band == 4'hF && below_target);
  assign above_margin  = $signed({3'b0, count_rejected}) - $signed({1'b0, search_target});
  assign below_margin  = $signed({1'b0, search_target}) - $signed({3'b0, measured});
  assign upper_nearer  = have_rejected && band != 4'hF && above_margin < below_margin;

  // FS STEPS
  // Coarse fs keeps the target 1/32 inside bands 15 and 0 in their 32-cycle counts. Fine fs
  // rounds to the nearest step by counting towards the larger count less half a step.
  logic                  steps_start, steps_done;
  logic [COUNT_BITS-1:0] steps_from, steps_to;
  logic [6:0]            steps_limit, steps;
  logic [COUNT_BITS-1:0] coarse_high, coarse_low, fine_target;
  logic                  fine_low;

  fs_steps #(.WIDTH(COUNT_BITS)) fs_stepper (
    .clk(ref_clk), .rst_n(rst_sync_n), .start(steps_start),
    .from_count(steps_from), .to_count(steps_to), .limit(steps_limit), .done(steps_done), .steps
  );

  function automatic logic [COUNT_BITS-1:0] half_step_below(input logic [COUNT_BITS-1:0] count);
    logic [COUNT_BITS+4:0] product;
    product = (COUNT_BITS + 5)'(count) * (COUNT_BITS + 5)'(24);
    return count - COUNT_BITS'(product >> 12);
  endfunction

  assign coarse_high = COUNT_BITS'(search_target) + COUNT_BITS'(search_target >> 5);
  assign coarse_low  = COUNT_BITS'(search_target) - COUNT_BITS'(search_target >> 5);
  assign fine_target = COUNT_BITS'({target, 4'b0});
  assign fine_low    = measured < fine_target;

  // TRACKING
  logic       calibrate, track_start, track_running, track_up, track_down, track_limit;
  logic       follow_start, follow_done;
  logic [3:0] follow_code;

  assign track_start = state == CLOSE && timer == 0;

  tracking tracker (
    .clk(ref_clk), .rst_n(rst_sync_n), .start(track_start), .stop(calibrate), .above, .below, .fs,
    .running(track_running), .up(track_up), .down(track_down), .limit(track_limit)
  );

  code_follow follower (
    .clk(ref_clk), .rst_n(rst_sync_n), .capture(track_start), .start(follow_start), .code_in(code),
    .fs, .done(follow_done), .code(follow_code)
  );

  // SEQUENCER
  // At an end of fs the counts alone judge lock, since vz may then sit outside the taps for good.
  logic before_lock, confirmed_loss, lock_miss, vz_miss, window_miss, modulus_moved;
  logic acquire_expired, tries_spent;

  assign modulus_moved   = modulus != target;
  assign before_lock     = state != BIAS && state != WAIT && state != LOCKED;
  assign vz_miss         = !track_limit && (window_outside || outside);
  assign window_miss     = window_timer == 0 && (fdiv_count - window_start != 8'd32 || vz_miss);
  assign lock_miss       = fdiv_count - fdiv_last != 8'd1;
  assign confirmed_loss  = state == LOSS && window_miss;
  assign acquire_expired = state == ACQUIRE && timer == 0 && !given_up;
  assign tries_spent     = acquire_expired && !relock && expiries == 2'(TRIES - 1);
  assign calibrate = (state == WAIT && timer == 0)
                  || (before_lock && (modulus_moved || start_request))
                  || (state == LOCKED && (start_request || (modulus_moved && !in_reach)))
                  || (given_up && modulus_write)
                  || confirmed_loss || (acquire_expired && !tries_spent);

  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state          <= BIAS;
      timer          <= 11'(FAST_CYCLES - 1);
      step           <= '0;
      measuring      <= 1'b0;
      measure_start  <= 1'b0;
      measure_long   <= 1'b0;
      trim_start     <= 1'b0;
      steps_start    <= 1'b0;
      steps_from     <= '0;
      steps_to       <= '0;
      steps_limit    <= '0;
      fs_up          <= 1'b0;
      fine_checked   <= 1'b0;
      band_held      <= 1'b0;
      code_held      <= 1'b0;
      gate_closing   <= 1'b0;
      expiries       <= '0;
      given_up       <= 1'b0;
      follow_start   <= 1'b0;
      target         <= 5'd16;
      kept           <= '0;
      count_rejected <= '0;
      have_rejected  <= 1'b0;
      search_beyond  <= 1'b0;
      count_low      <= '0;
      count_high     <= '0;
      reach_low      <= '0;
      reach_high     <= '0;
      fine_shift     <= '0;
      relock         <= 1'b0;
      good_cycles    <= '0;
      window_timer   <= '0;
      window_start   <= '0;
      window_outside <= 1'b0;
      fdiv_last      <= '0;
      en_bias        <= 1'b0;
      en_cp          <= 1'b0;
      en_vco         <= 1'b0;
      en_pre         <= 1'b0;
      fast           <= 1'b1;
      sel            <= CENTRE_TAP;
      band           <= 4'd8;
      code           <= 4'd6;
      fs             <= FS_MID;
      {m3, m2, div}  <= 4'd0;
      pfd_rst        <= 1'b1;
      gate           <= 1'b0;
      locked         <= 1'b0;
      cal_fail       <= 1'b0;
      modulus        <= 5'd16;
      force_band     <= 1'b0;
      force_code     <= 1'b0;
      band_written   <= 4'd8;
      code_written   <= 4'd6;
      bad_modulus    <= 1'b0;
      lost_count     <= '0;
    end else begin
      measure_start  <= 1'b0;
      trim_start     <= 1'b0;
      steps_start    <= 1'b0;
      follow_start   <= 1'b0;
      gate_closing   <= 1'b0;
      fdiv_last      <= fdiv_count;
      window_timer   <= window_timer - 1'b1;
      window_outside <= window_outside || outside;
      if (window_timer == 0) begin
        window_timer   <= 5'd31;
        window_start   <= fdiv_count;
        window_outside <= 1'b0;
      end

      // Register writes
      if (write)
        case (addr)
          3'd0:
            if (modulus_valid) begin
              modulus     <= wdata[4:0];
              bad_modulus <= 1'b0;
            end else
              bad_modulus <= 1'b1;
          3'd1: {force_code, force_band} <= wdata[2:1];
          3'd2: if (force_band) band_written <= wdata[3:0];
          3'd3: if (force_code) code_written <= wdata[3:0];
          default: ;
        endcase

      if (calibrate)
        expiries <= acquire_expired && !relock ? expiries + 1'b1 : '0;
      if (confirmed_loss && lost_count != 4'hF)
        lost_count <= lost_count + 1'b1;

      // The gate closes a cycle ahead of the first step, so the pulse in flight at the buffer
      // ends on the old band, fs and modulus.
      if (calibrate && gate) begin
        gate         <= 1'b0;
        locked       <= 1'b0;
        gate_closing <= 1'b1;
      end else if (calibrate || gate_closing) begin
        timer         <= 11'(PRESET_CYCLES - 1);
        fast          <= 1'b1;
        fs            <= FS_MID;
        target        <= modulus;
        measuring     <= 1'b0;
        relock        <= 1'b0;
        en_vco        <= 1'b1;
        en_pre        <= 1'b1;
        en_cp         <= 1'b0;
        pfd_rst       <= 1'b1;
        gate          <= 1'b0;
        locked        <= 1'b0;
        cal_fail      <= 1'b0;
        sel           <= CENTRE_TAP;
        {m3, m2, div} <= 4'd0;
        step          <= '0;
        kept          <= '0;
        have_rejected <= 1'b0;
        search_beyond <= 1'b0;
        given_up      <= 1'b0;
        band_held     <= band_forced;
        code_held     <= code_forced;
        if (code_forced)
          code <= code_written;
        // A forced band skips coarse fs, which would overwrite it
        if (band_forced) begin
          state <= PRESET;
          band  <= band_written;
        end else begin
          state <= COARSE;
          band  <= 4'hF;
        end
      end else begin
        case (state)
          BIAS: begin
            en_bias <= 1'b1;
            if (timer == 0) begin
              state <= WAIT;
              timer <= 11'(WAIT_CYCLES - COARSE_LEAD - 1);
            end else
              timer <= timer - 1'b1;
          end

          WAIT:
            timer <= timer - 1'b1;

          // Bands 15 and 0 counted at the centre tap with fs at 64, then fs moved by the count
          // ratio where the target lies outside them, and the filter given time to follow.
          COARSE:
            case (step)
              3'd0, 3'd1:
                if (!measuring) begin
                  if (timer != 0)
                    timer <= timer - 1'b1;
                  else if (measure_ready) begin
                    measuring     <= 1'b1;
                    measure_start <= 1'b1;
                    measure_long  <= 1'b0;
                  end
                end else if (measure_done) begin
                  measuring <= 1'b0;
                  step      <= step + 1'b1;
                  if (step == 0) begin
                    count_high <= measured;
                    band       <= 4'h0;
                    timer      <= 11'(BAND_CYCLES - 1);
                  end else
                    count_low <= measured;
                end

              3'd2: begin
                steps_start <= 1'b1;
                step        <= 3'd3;
                if (count_high < coarse_high) begin
                  fs_up       <= 1'b1;
                  steps_from  <= count_high;
                  steps_to    <= coarse_high;
                  steps_limit <= FS_TOP - FS_MID;
                end else if (count_low > coarse_low) begin
                  fs_up       <= 1'b0;
                  steps_from  <= coarse_low;
                  steps_to    <= count_low;
                  steps_limit <= FS_MID;
                end else
                  steps_limit <= '0;
              end

              3'd3:
                if (steps_done) begin
                  fs    <= fs_up ? fs + steps : fs - steps;
                  timer <= steps == 0 ? '0 : 11'(SETTLE_CYCLES - 1);
                  step  <= 3'd4;
                end

              default:
                if (timer == 0) begin
                  state <= PRESET;
                  band  <= 4'd8;
                  timer <= 11'(PRESET_CYCLES - 1);
                  step  <= '0;
                end else
                  timer <= timer - 1'b1;
            endcase

          PRESET:
            if (timer == 0) begin
              if (band_held) begin
                state <= TRIM;
                sel   <= LOW_TAP;
                timer <= 11'(PRESET_CYCLES - 1);
              end else begin
                state <= SEARCH;
                timer <= 11'(BAND_CYCLES - 1);
              end
            end else
              timer <= timer - 1'b1;

          // Four binary decisions on the band, then the kept band is counted again and
          // compared with the band above it, which is the last one that counted too fast.
          SEARCH:
            if (!measuring) begin
              if (timer != 0)
                timer <= timer - 1'b1;
              else if (measure_ready) begin
                measuring     <= 1'b1;
                measure_start <= 1'b1;
                measure_long  <= 1'b0;
              end
            end else if (measure_done) begin
              measuring <= 1'b0;
              timer     <= 11'(BAND_CYCLES - 1);
              step      <= step + 1'b1;
              if (step < 3'd4) begin
                if (below_target)
                  kept <= band;
                else begin
                  count_rejected <= measured;
                  have_rejected  <= 1'b1;
                end
                band <= step < 3'd3 ? next_trial : keep_band;
              end else begin
                if (upper_nearer)
                  band <= band + 1'b1;
                search_beyond <= beyond_bands;
                state <= TRIM;
                step  <= '0;
                sel   <= LOW_TAP;
                timer <= 11'(PRESET_CYCLES - 1);
              end
            end

          TRIM:
            if (!measuring) begin
              if (timer != 0)
                timer <= timer - 1'b1;
              else if (measure_ready) begin
                measuring     <= 1'b1;
                measure_start <= 1'b1;
                measure_long  <= 1'b1;
              end
            end else if (measure_done) begin
              measuring <= 1'b0;
              if (step == 0) begin
                count_low <= measured;
                step      <= 3'd1;
                sel       <= HIGH_TAP;
                timer     <= 11'(PRESET_CYCLES - 1);
              end else begin
                count_high <= measured;
                state      <= TRIM_CODE;
                trim_start <= 1'b1;
                sel        <= CENTRE_TAP;
                timer      <= 11'(PRESET_CYCLES - 1);
              end
            end

          TRIM_CODE: begin
            if (timer != 0)
              timer <= timer - 1'b1;
            if (trim_done) begin
              if (!code_held)
                code <= trim_code;
              cal_fail     <= search_beyond || (!code_held && trim_saturated);
              state        <= FINE;
              step         <= '0;
              fine_checked <= 1'b0;
            end
          end

          // The kept band counted at the centre tap, fs stepped to the nearest code, and one
          // more count that may move it by a single step. The loop closes at the centre tap.
          FINE:
            case (step)
              3'd0:
                if (!measuring) begin
                  if (timer != 0)
                    timer <= timer - 1'b1;
                  else if (measure_ready) begin
                    measuring     <= 1'b1;
                    measure_start <= 1'b1;
                    measure_long  <= 1'b1;
                  end
                end else if (measure_done) begin
                  measuring   <= 1'b0;
                  steps_start <= 1'b1;
                  fs_up       <= fine_low;
                  if (!fine_checked)
                    fine_shift <= $signed({2'b0, fine_target}) - $signed({2'b0, measured});
                  steps_from  <= fine_low ? measured : fine_target;
                  steps_to    <= half_step_below(fine_low ? fine_target : measured);
                  if (fine_checked)
                    steps_limit <= fine_low ? 7'(fs != FS_TOP) : 7'(fs != 0);
                  else
                    steps_limit <= fine_low ? FS_TOP - fs : fs;
                  step <= 3'd1;
                end

              3'd1:
                if (steps_done) begin
                  if (steps == 0) begin
                    if (!fine_checked)
                      fine_shift <= '0;
                    state         <= CLOSE;
                    {m3, m2, div} <= 4'(target - 5'd16);
                    timer         <= 11'(APPLY_CYCLES - 1);
                  end else begin
                    fs           <= fs_up ? fs + steps : fs - steps;
                    timer        <= 11'(SETTLE_CYCLES - 1);
                    fine_checked <= 1'b1;
                    step         <= fine_checked ? 3'd2 : 3'd0;
                  end
                end

              default:
                if (timer == 0) begin
                  state         <= CLOSE;
                  {m3, m2, div} <= 4'(target - 5'd16);
                  timer         <= 11'(APPLY_CYCLES - 1);
                end else
                  timer <= timer - 1'b1;
            endcase

          CLOSE:
            if (timer == 0) begin
              state       <= ACQUIRE;
              timer       <= 11'(ACQUIRE_CYCLES - 1);
              reach_low   <= $signed({2'b0, count_low}) + tap_step + fine_shift;
              reach_high  <= $signed({2'b0, count_high}) - tap_step + fine_shift;
              en_pre      <= 1'b0;
              en_cp       <= 1'b1;
              pfd_rst     <= 1'b0;
              fast        <= 1'b0;
              good_cycles <= '0;
            end else
              timer <= timer - 1'b1;

          // Lock needs two successive windows of 64 exact counts with vz inside taps 1 and 5, and
          // any cycle without exactly one fdiv edge or with vz outside restarts the first window.
          // A calibration that set cal_fail is never declared locked, so its acquisition expires
          // and it is tried again like any other, because a disturbance during the counts (a fast
          // supply step, for instance) can saturate a trim that a second pass gets right. The third
          // expiry of a calibration's acquisition leaves the loop closed with the gate shut until a
          // start or a modulus write.
          ACQUIRE:
            if (tries_spent) begin
              given_up <= 1'b1;
              cal_fail <= 1'b1;
            end else if (!given_up) begin
              timer <= timer - 1'b1;
              if (lock_miss || (outside && !track_limit))
                good_cycles <= '0;
              else if (good_cycles != 7'd127)
                good_cycles <= good_cycles + 1'b1;
              else if (!cal_fail) begin
                state          <= LOCKED;
                locked         <= 1'b1;
                gate           <= 1'b1;
                window_timer   <= 5'd31;
                window_start   <= fdiv_count;
                window_outside <= 1'b0;
              end
            end

          // A window is missed when its count is not 32 or vz left taps 1 and 5 in any of its
          // cycles. A drifted band can keep the counts exact with vz parked outside the taps,
          // where lock would never have been declared.
          LOCKED:
            if (modulus_moved) begin
              state         <= ACQUIRE;
              target        <= modulus;
              {m3, m2, div} <= 4'(modulus - 5'd16);
              locked        <= 1'b0;
              relock        <= 1'b1;
              timer         <= 11'(ACQUIRE_CYCLES - 1);
              good_cycles   <= '0;
            end else if (window_miss) begin
              state  <= LOSS;
              locked <= 1'b0;
              timer  <= 11'(CLEAR_WINDOWS - 1);
            end

          // Any further missed window confirms the loss, which calibrates again, and 64 clean
          // windows end it. A band that has drifted just past its reach slips one cycle in a few
          // hundred, so a shorter watch let the loop flap between lock and loss with clk_out
          // running off frequency and no calibration.
          LOSS:
            if (window_timer == 0) begin
              if (timer == 0) begin
                state  <= LOCKED;
                locked <= 1'b1;
              end else
                timer <= timer - 1'b1;
            end

          default:
            state <= BIAS;
        endcase

        // Tracking steps keep the gate open
        if (track_up)
          fs <= fs + 1'b1;
        if (track_down)
          fs <= fs - 1'b1;
        follow_start <= track_up || track_down;
        if (follow_done && track_running && !code_held)
          code <= follow_code;
      end
    end

  // READ BACK
  assign busy = state != ACQUIRE && state != LOCKED && state != LOSS;

  always_comb
    case (addr)
      3'd0:    rdata = {3'b0, modulus};
      3'd1:    rdata = {5'b0, force_code, force_band, 1'b0};
      3'd2:    rdata = {4'b0, band};
      3'd3:    rdata = {4'b0, code};
      3'd4:    rdata = {lost_count, bad_modulus, busy, cal_fail, locked};
      3'd5:    rdata = {track_limit, fs};
      default: rdata = 8'h00;
    endcase

endmodule
