// Start-up sequencer, timing calibration, lock detection and register block of SICLO.
module siclo_ctrl (
    input  logic       clk,            // reference, 50 MHz
    input  logic       rst_n,
    input  logic       fb,             // divided ring clock, asynchronous to clk
    input  logic       drift,          // drift comparator, clocked by the reference
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic [2:0] band,
    output logic [3:0] trim,
    output logic [2:0] icp_i,
    output logic [2:0] icp_p,
    output logic [1:0] ratio,
    output logic       inj_en,
    output logic       cp_en,
    output logic       cpi_hold,
    output logic       vi_rst,
    output logic       drift_rst,
    output logic       prop_cut,
    output logic       copy_track
);

  // SEQUENCE TIMING
  localparam int SETTLE_CYCLES    = 16;
  localparam int TRIAL_CYCLES     = 4;
  localparam int WINDOW_CYCLES    = 32;
  localparam int TARGET_COUNT     = 32;    // fb edges in a window on target, at every ratio
  localparam int TIMEOUT_CYCLES   = 400;   // fallback lock
  localparam int HOLD_CYCLES      = 128;   // fallback settle
  localparam int WAIT_CYCLES      = 8;
  localparam int SENSE_CYCLES     = 16;
  localparam int VI_RESET_CYCLES  = 4;
  localparam logic signed [9:0] LOSS_LIMIT = 10'sd2;   // counts of accumulated error
  localparam logic signed [9:0] COUNT_SLACK = 10'sd1;  // a sampled count may read one off
  localparam logic [3:0] TRIM_START = 4'd8;
  localparam logic [2:0] BAND_START = 3'd4;
  localparam logic [2:0] PUMP_START = 3'd3;

  typedef enum logic [3:0] {
    IDLE,
    SETTLE,
    SEARCH_SETTLE,
    SEARCH_COUNT,
    VI_RESET,
    FALLBACK_LOCK,
    FALLBACK_SETTLE,
    CAL_WAIT,
    CAL_SENSE,
    INJECT_LOCK,
    INJECTED,
    FALLBACK_HELD,
    MANUAL
  } state_t;

  // REGISTERS
  logic       ctrl_run, ctrl_inject, ctrl_recal, ctrl_manual;
  logic [1:0] ctrl_ratio;
  logic [2:0] manual_band;
  logic [3:0] manual_trim;
  logic [7:0][2:0] pump_i, pump_p;
  logic       ratio_written;
  logic       status_lock, status_injected, status_cal_fail, status_lol_seen;
  logic [3:0] cal_code;

  // SEQUENCER STATE
  state_t     state;
  logic [8:0] timer;
  logic [1:0] trial;
  logic [2:0] seq_band, best_band;
  logic [7:0] best_count, first_count;
  logic [3:0] seq_trim;
  logic [2:0] pump_i_out, pump_p_out;
  logic signed [9:0] previous_error;
  logic       previous_valid, count_slow, first_window;
  logic       cal_first, cal_last;
  logic       lol_valid, lol_slow;
  logic signed [9:0] lock_error;
  logic [6:0] mode;                    // inj_en cp_en cpi_hold vi_rst drift_rst prop_cut copy_track

  // RESET SYNCHRONISER
  logic [1:0] rst_sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= '0;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end

  assign rst_sync_n = rst_sync[1];

  // FB COUNTER
  logic [7:0] fb_count, fb_count_next, fb_gray;

  assign fb_count_next = fb_count + 8'd1;

  // The release is asynchronous to fb. The reference domain only takes differences of the
  // count, so a first increment that lands on either side of the release does no harm.
  always_ff @(posedge fb or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_count_next;
      fb_gray  <= fb_count_next ^ (fb_count_next >> 1);
    end
  end

  // SYNCHRONISER
  // In lock fb's edge sits within a nanosecond of the rising reference edge, so the first flop
  // samples on the falling edge, half a period away, and the count stays exact there.
  logic [7:0] gray_meta, gray_sync, count_now;

  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) gray_meta <= '0;
    else             gray_meta <= fb_gray;
  end

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) gray_sync <= '0;
    else             gray_sync <= gray_meta;
  end

  always_comb begin
    count_now = '0;
    for (int i = 0; i < 8; i++) count_now = count_now ^ (gray_sync >> i);
  end

  // COUNT WINDOWS
  logic [4:0] window_cycle;
  logic [7:0] window_base, window_count;
  logic       window_done;

  assign window_count = count_now - window_base;
  assign window_done  = window_cycle == 5'(WINDOW_CYCLES - 1);

  // WINDOW ERROR
  logic signed [9:0] count_error, error_sum, partial_error, pair_error, inject_error;
  logic [8:0] distance, best_distance;
  logic       count_exact, pair_close, inject_close, loss;

  assign count_error = $signed({2'b00, window_count}) - $signed(10'(TARGET_COUNT));
  assign count_exact = window_count == 8'(TARGET_COUNT);
  assign error_sum   = lock_error + count_error;

  // Before lock fb's edge can sit on the sampling edge, so each window reads one count off at
  // random. The errors of successive windows telescope, so two windows together still read
  // within one of the true sum, and that is what fallback and injected lock accept.
  assign pair_error   = (previous_valid ? previous_error : 10'sd0) + count_error;
  assign pair_close   = pair_error <= COUNT_SLACK && pair_error >= -COUNT_SLACK;
  assign inject_error = $signed({2'b00, first_count}) + count_error - $signed(10'(TARGET_COUNT));
  assign inject_close = inject_error <= COUNT_SLACK && inject_error >= -COUNT_SLACK;
  assign partial_error = $signed({2'b00, window_count}) - $signed({5'b00000, window_cycle}) - 10'sd1;
  assign loss        = status_lock && window_done
                       && (error_sum >= LOSS_LIMIT || error_sum <= -LOSS_LIMIT);
  assign distance      = count_error[9] ? 9'(-count_error) : 9'(count_error);
  assign best_distance = best_count >= 8'(TARGET_COUNT) ? 9'(best_count - 8'(TARGET_COUNT))
                                                        : 9'(8'(TARGET_COUNT) - best_count);

  // MODES
  // prop_cut is set only where vi is free under injection. On the edge that freezes vi for
  // calibration it would take three quarters of cp_prop's mean output off vp, and calibration
  // would trim in the drift that follows.
  // copy_track stays set after vi_rst falls, until fallback settle ends, because vi can settle
  // 0.18 V from vmid after band search and the V-to-I's filtered vp tail copy must follow it.
  function automatic logic [6:0] mode_of(state_t s, logic inject);
    case (s)
      FALLBACK_LOCK, FALLBACK_SETTLE: mode_of = 7'b0100101;
      FALLBACK_HELD:                  mode_of = 7'b0100100;
      CAL_WAIT:                       mode_of = 7'b1110100;
      CAL_SENSE:                      mode_of = 7'b1110000;
      INJECT_LOCK, INJECTED:          mode_of = 7'b1100110;
      MANUAL:                         mode_of = {inject, 4'b1001, inject, 1'b0};
      default:                        mode_of = 7'b0001101;
    endcase
  endfunction

  function automatic logic [2:0] band_step(logic [2:0] current, logic up);
    if (up) band_step = current == 3'd7 ? current : current + 3'd1;
    else    band_step = current == 3'd0 ? current : current - 3'd1;
  endfunction

  // SEQUENCER
  // The mode bits, band, trim and pump codes are registered on the edge that changes the state,
  // so every analog control leaves a flip-flop and all of them change together.
  always_ff @(posedge clk or negedge rst_sync_n) begin : sequencer
    state_t next;
    logic [2:0] band_next;

    if (!rst_sync_n) begin
      next            = SETTLE;
      band_next       = BAND_START;
      state           <= next;
      mode            <= mode_of(next, 1'b0);
      timer           <= '0;
      trial           <= '0;
      seq_band        <= band_next;
      pump_i_out      <= PUMP_START;
      pump_p_out      <= PUMP_START;
      best_band       <= BAND_START;
      best_count      <= '0;
      first_count     <= '0;
      seq_trim        <= TRIM_START;
      previous_error  <= '0;
      previous_valid  <= 1'b0;
      count_slow      <= 1'b0;
      first_window    <= 1'b1;
      cal_first       <= 1'b1;
      cal_last        <= 1'b0;
      lol_valid       <= 1'b0;
      lol_slow        <= 1'b0;
      lock_error      <= '0;
      status_lock     <= 1'b0;
      status_injected <= 1'b0;
      status_cal_fail <= 1'b0;
      status_lol_seen <= 1'b0;
      cal_code        <= TRIM_START;
      window_cycle    <= '0;
      window_base     <= '0;
    end else begin
      next = state;
      band_next = seq_band;
      timer <= timer + 9'd1;

      if (window_done) begin
        window_cycle <= '0;
        window_base  <= count_now;
      end else begin
        window_cycle <= window_cycle + 5'd1;
      end

      if (we && addr == 4'd10 && wdata[3]) status_lol_seen <= 1'b0;

      if (status_lock && window_done) lock_error <= error_sum;

      if (ctrl_manual) begin
        next = MANUAL;
      end else if (!ctrl_run) begin
        next = IDLE;
      end else if (ratio_written) begin
        next = SETTLE;
      end else if (loss) begin
        // Loss of lock
        status_lock     <= 1'b0;
        status_injected <= 1'b0;
        status_lol_seen <= 1'b1;
        lock_error      <= '0;
        lol_valid       <= !(lol_valid && lol_slow == error_sum[9]);
        lol_slow        <= error_sum[9];
        if (lol_valid && lol_slow == error_sum[9]) begin
          band_next = band_step(seq_band, error_sum[9]);
          next = VI_RESET;
        end else begin
          next = FALLBACK_LOCK;
        end
      end else if (!ctrl_inject && (state == FALLBACK_SETTLE || state == CAL_WAIT || state == CAL_SENSE
                                    || state == INJECT_LOCK || state == INJECTED)) begin
        // Injection off, fallback lock kept
        status_injected <= 1'b0;
        next = FALLBACK_HELD;
      end else begin
        case (state)
          IDLE: next = SETTLE;

          MANUAL: next = SETTLE;

          SETTLE:
            if (timer == 9'(SETTLE_CYCLES - 1)) begin
              trial    <= '0;
              band_next = BAND_START;
              next = SEARCH_SETTLE;
            end

          SEARCH_SETTLE:
            if (timer == 9'(TRIAL_CYCLES - 1)) next = SEARCH_COUNT;

          // Successive approximation over three trials keeps the highest band that counts
          // short. The fourth trial counts the other band of the bracket.
          SEARCH_COUNT:
            if (window_done) begin
              trial <= trial + 2'd1;
              next = SEARCH_SETTLE;
              case (trial)
                2'd0: band_next = count_error[9] ? 3'b110 : 3'b010;
                2'd1: band_next = count_error[9] ? seq_band | 3'b001 : seq_band ^ 3'b011;
                2'd2: begin
                  best_band  <= seq_band;
                  best_count <= window_count;
                  if (count_error[9]) band_next = band_step(seq_band, 1'b1);
                  else                band_next = seq_band - 3'd1;
                end
                default: begin
                  if (distance > best_distance
                      || (distance == best_distance && best_band < seq_band))
                    band_next = best_band;
                  next = FALLBACK_LOCK;
                end
              endcase
            end

          VI_RESET:
            if (timer == 9'(VI_RESET_CYCLES - 1)) next = FALLBACK_LOCK;

          // Fallback lock
          FALLBACK_LOCK: begin
            if (window_done) begin
              previous_error <= count_error;
              previous_valid <= 1'b1;
              if (!pair_close) count_slow <= pair_error[9];
              if (pair_close && previous_valid) begin
                status_lock <= 1'b1;
                lock_error  <= '0;
                if (ctrl_inject && !status_cal_fail) next = FALLBACK_SETTLE;
                else                                 next = FALLBACK_HELD;
              end
            end
            if (next == FALLBACK_LOCK && timer == 9'(TIMEOUT_CYCLES - 1)) begin
              band_next = band_step(seq_band, count_slow);
              next = VI_RESET;
            end
          end

          FALLBACK_SETTLE:
            if (timer == 9'(HOLD_CYCLES - 1)) begin
              seq_trim  <= TRIM_START;
              cal_first <= 1'b1;
              next = CAL_WAIT;
            end

          // Timing calibration
          CAL_WAIT:
            if (ctrl_recal) next = FALLBACK_SETTLE;
            else if (timer == 9'(WAIT_CYCLES - 1)) next = CAL_SENSE;

          // drift = 1 means the pulse lands late, so the code goes down.
          CAL_SENSE:
            if (ctrl_recal) begin
              next = FALLBACK_SETTLE;
            end else if (timer == 9'(SENSE_CYCLES - 1)) begin
              cal_first <= 1'b0;
              cal_last  <= drift;
              if (!cal_first && drift != cal_last) begin
                cal_code        <= seq_trim;
                status_cal_fail <= 1'b0;
                next = INJECT_LOCK;
              end else if (drift ? seq_trim == 4'd0 : seq_trim == 4'd15) begin
                seq_trim        <= TRIM_START;
                status_cal_fail <= 1'b1;
                next = FALLBACK_HELD;
              end else begin
                seq_trim <= drift ? seq_trim - 4'd1 : seq_trim + 4'd1;
                next = CAL_WAIT;
              end
            end

          // Injected lock
          INJECT_LOCK:
            if (ctrl_recal) begin
              next = FALLBACK_SETTLE;
            end else if (window_done) begin
              first_window <= 1'b0;
              first_count  <= window_count;
              if (!first_window && inject_close) begin
                status_injected <= 1'b1;
                next = INJECTED;
              end
            end

          INJECTED:
            if (ctrl_recal) begin
              status_injected <= 1'b0;
              next = FALLBACK_SETTLE;
            end

          FALLBACK_HELD:
            if (ctrl_recal || (ctrl_inject && !status_cal_fail)) next = FALLBACK_SETTLE;

          default: next = SETTLE;
        endcase
      end

      // Entry actions
      // The count window starts afresh on entry to a trial's count and to fallback and injected
      // lock. A locked loop can sit on the count boundary, with a late edge in one window and
      // the early one in the next, so the partial window's error goes into the lock sum.
      if (next != state) begin
        timer <= '0;
        if (next == SEARCH_COUNT || next == FALLBACK_LOCK || next == INJECT_LOCK) begin
          window_cycle <= '0;
          window_base  <= count_now;
          if (status_lock && !window_done && next == INJECT_LOCK) lock_error <= lock_error + partial_error;
        end
        case (next)
          SETTLE: begin
            status_lock     <= 1'b0;
            status_injected <= 1'b0;
            status_cal_fail <= 1'b0;
            lol_valid       <= 1'b0;
            seq_trim        <= TRIM_START;
            band_next       = BAND_START;
          end
          FALLBACK_LOCK: previous_valid <= 1'b0;
          FALLBACK_SETTLE: status_injected <= 1'b0;
          INJECT_LOCK: first_window <= 1'b1;
          IDLE, MANUAL: begin
            status_lock     <= 1'b0;
            status_injected <= 1'b0;
          end
          default: ;
        endcase
      end

      if (state == MANUAL && window_done) status_lock <= count_exact;

      if (next == MANUAL) begin
        band_next = manual_band;
        seq_trim <= manual_trim;
      end

      state      <= next;
      mode       <= mode_of(next, ctrl_inject);
      seq_band   <= band_next;
      pump_i_out <= pump_i[band_next];
      pump_p_out <= pump_p[band_next];
    end
  end

  // REGISTER BLOCK
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      ctrl_run      <= 1'b1;
      ctrl_inject   <= 1'b1;
      ctrl_ratio    <= 2'd2;
      ctrl_recal    <= 1'b0;
      ctrl_manual   <= 1'b0;
      manual_band   <= 3'd0;
      manual_trim   <= 4'd8;
      pump_i        <= {8{3'd3}};
      pump_p        <= {8{3'd3}};
      ratio_written <= 1'b0;
    end else begin
      ctrl_recal    <= 1'b0;
      ratio_written <= 1'b0;
      if (we) begin
        case (addr)
          4'd0: begin
            ctrl_run      <= wdata[0];
            ctrl_inject   <= wdata[1];
            ctrl_ratio    <= wdata[3:2];
            ctrl_recal    <= wdata[4];
            ctrl_manual   <= wdata[5];
            ratio_written <= wdata[3:2] != ctrl_ratio;
          end
          4'd1: begin
            manual_band <= wdata[2:0];
            manual_trim <= wdata[7:4];
          end
          4'd2, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9: begin
            pump_i[addr - 4'd2] <= wdata[2:0];
            pump_p[addr - 4'd2] <= wdata[6:4];
          end
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (addr)
      4'd0:    rdata = {2'b00, ctrl_manual, ctrl_recal, ctrl_ratio, ctrl_inject, ctrl_run};
      4'd1:    rdata = {manual_trim, 1'b0, manual_band};
      4'd2, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9:
               rdata = {1'b0, pump_p[addr - 4'd2], 1'b0, pump_i[addr - 4'd2]};
      4'd10:   rdata = {1'b0, band, status_lol_seen, status_cal_fail, status_injected, status_lock};
      4'd11:   rdata = {4'b0000, cal_code};
      default: rdata = 8'h00;
    endcase
  end

  // OUTPUTS
  // A write to a pump register reaches icp_i and icp_p one cycle after the register, because
  // the codes are registered with the band that selects them.
  assign band  = seq_band;
  assign trim  = seq_trim;
  assign icp_i = pump_i_out;
  assign icp_p = pump_p_out;
  assign ratio = ctrl_ratio;
  assign {inj_en, cp_en, cpi_hold, vi_rst, drift_rst, prop_cut, copy_track} = mode;

endmodule
