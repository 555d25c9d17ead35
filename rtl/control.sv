module control (
    input  logic       ref_clk,
    input  logic       div4,
    input  logic       rst_n,
    input  logic       phase_ok,
    input  logic [1:0] bus_addr,
    input  logic       bus_write,
    input  logic [7:0] bus_wdata,
    output logic [7:0] bus_rdata,
    output logic [4:0] band,
    output logic       ratio16,
    output logic       inj_en,
    output logic       bias_en,
    output logic       hold_low,
    output logic       hold_mid,
    output logic       hold_high,
    output logic       lock
);

  localparam logic [1:0] ADDR_CTRL = 2'd0;
  localparam logic [1:0] ADDR_BAND = 2'd1;
  localparam logic [1:0] ADDR_STATUS = 2'd2;
  localparam logic [1:0] ADDR_CODE = 2'd3;

  localparam logic [3:0] IDLE = 4'd0;
  localparam logic [3:0] BIAS = 4'd1;
  localparam logic [3:0] SEARCH = 4'd2;
  localparam logic [3:0] FAIL = 4'd3;
  localparam logic [3:0] TRACK = 4'd4;
  localparam logic [3:0] SETTLE = 4'd5;
  localparam logic [3:0] QUALIFY = 4'd6;
  localparam logic [3:0] LOCKED = 4'd7;
  // the end-code check reads as search in STATUS, whose state field has three bits
  localparam logic [3:0] CHECK = 4'd8;

  localparam int COUNT_BITS = 10;
  localparam int TIMER_BITS = 9;
  localparam logic [TIMER_BITS-1:0] BIAS_CYCLES = 9'd16;
  localparam logic [TIMER_BITS-1:0] SEARCH_WINDOW = 9'd48;
  localparam logic [TIMER_BITS-1:0] READ_DELAY = 9'd4;
  localparam logic [TIMER_BITS-1:0] CHECK_SETTLE = 9'd4;
  // The worst tracking time of the logic bench, over the corners' model parameters, both
  // ratios, both reference ends and the phase_ok window at 20 and 30 ps, stays within
  // three quarters of this limit.
  localparam logic [TIMER_BITS-1:0] TRACK_LIMIT = 9'd300;
  localparam logic [4:0] TRACK_GOOD = 5'd16;
  localparam logic [TIMER_BITS-1:0] INJECTION_SETTLE = 9'd32;
  localparam logic [TIMER_BITS-1:0] LOCK_WINDOW = 9'd32;
  localparam logic [4:0] MISS_LIMIT = 5'd4;
  // A window count this far from 8N lies outside the fine range of every band at every
  // corner of the model parameter files (widest 29.7 counts over 32 cycles, ff, 250 MHz).
  localparam logic [COUNT_BITS-1:0] REACH = 10'd32;

  // reset synchronisers
  logic ref_reset_meta, ref_reset_n;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) {ref_reset_n, ref_reset_meta} <= 2'b00;
    else {ref_reset_n, ref_reset_meta} <= {ref_reset_meta, 1'b1};

  logic div4_reset_meta, div4_reset_n;
  always_ff @(posedge div4 or negedge rst_n)
    if (!rst_n) {div4_reset_n, div4_reset_meta} <= 2'b00;
    else {div4_reset_n, div4_reset_meta} <= {div4_reset_meta, 1'b1};

  // window counter, div4 domain
  // Free-running 2-bit segments, each counting on a registered carry from the one below, so
  // that no carry crosses more than two bits in a cycle. A carry waits in its flop before the
  // segment above takes it, so a count is the segments plus the pending carries. Bank one
  // follows the counter until one_frozen, behind mark_sync, stops it, and bank zero likewise;
  // a freeze from a flop of its own keeps any compare out of the capture path.
  localparam int SEGMENTS = COUNT_BITS / 2;
  logic mark;
  logic mark_meta, mark_sync, one_frozen, zero_frozen;
  logic [COUNT_BITS-1:0] segments, one_segments, zero_segments;
  logic [SEGMENTS-2:0] carries, one_carries, zero_carries;

  always_ff @(posedge div4 or negedge div4_reset_n)
    if (!div4_reset_n) begin
      mark_meta <= 1'b0;
      mark_sync <= 1'b0;
      one_frozen <= 1'b0;
      zero_frozen <= 1'b1;
      segments <= '0;
      carries <= '0;
      one_segments <= '0;
      one_carries <= '0;
      zero_segments <= '0;
      zero_carries <= '0;
    end else begin
      mark_meta <= mark;
      mark_sync <= mark_meta;
      one_frozen <= mark_sync;
      zero_frozen <= !mark_sync;
      segments[1:0] <= segments[1:0] + 2'd1;
      carries[0] <= &segments[1:0];
      for (int k = 1; k < SEGMENTS; k++)
        segments[2*k +: 2] <= segments[2*k +: 2] + {1'b0, carries[k-1]};
      for (int k = 1; k < SEGMENTS - 1; k++)
        carries[k] <= carries[k-1] && &segments[2*k +: 2];
      if (!one_frozen) begin
        one_segments <= segments;
        one_carries <= carries;
      end
      if (!zero_frozen) begin
        zero_segments <= segments;
        zero_carries <= carries;
      end
    end

  // count read-back, reference domain
  // A bank froze at the edge where one_frozen took the toggle and holds until the next toggle
  // has crossed, so it is read without a synchroniser once one_frozen's copy agrees with mark.
  // A window's count is the difference of its closing and opening snapshots.
  logic ack_meta, ack_sync;
  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) {ack_sync, ack_meta} <= 2'b00;
    else {ack_sync, ack_meta} <= {ack_meta, one_frozen};

  logic [COUNT_BITS-1:0] snapshot_segments, pending, snapshot, opened, held;
  logic [SEGMENTS-2:0] snapshot_carries;
  assign snapshot_segments = mark ? one_segments : zero_segments;
  assign snapshot_carries = mark ? one_carries : zero_carries;
  always_comb begin
    pending = '0;
    for (int k = 0; k < SEGMENTS - 1; k++) pending[2*k + 2] = snapshot_carries[k];
  end
  assign snapshot = snapshot_segments + pending;
  assign held = snapshot - opened;

  // A window counts only if div4 acknowledged both its opening and its closing toggle. A
  // stopped div4 then reads as zero rather than as a count of stale snapshots.
  logic acked, acked_before, toggle;
  logic [COUNT_BITS-1:0] window_count;

  assign acked = ack_sync == mark;
  assign window_count = (acked && acked_before) ? held : '0;

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      mark <= 1'b0;
      acked_before <= 1'b0;
      opened <= '0;
    end else if (toggle) begin
      mark <= ~mark;
      acked_before <= acked;
      opened <= snapshot;
    end

  // reference watchdog, div4 domain
  // quiet counts div4 cycles since beat last changed, in segments as the window counter does.
  // Its top carry comes two cycles after the count of 64 and starved one cycle later, so it
  // starts from 3 and starved rises on the 64th cycle. starved holds until the reference domain,
  // running again, has answered with reference_held.
  localparam logic [5:0] QUIET_START = 6'd3;
  logic beat, reference_held;
  logic beat_meta, beat_sync, beat_last;
  logic held_meta, held_sync;
  logic [5:0] quiet;
  logic [1:0] quiet_carries;
  logic quiet_top, starved;

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) beat <= 1'b0;
    else beat <= ~beat;

  always_ff @(posedge div4 or negedge div4_reset_n)
    if (!div4_reset_n) begin
      {beat_last, beat_sync, beat_meta} <= 3'b000;
      {held_sync, held_meta} <= 2'b00;
      quiet <= QUIET_START;
      quiet_carries <= '0;
      quiet_top <= 1'b0;
      starved <= 1'b0;
    end else begin
      {beat_last, beat_sync, beat_meta} <= {beat_sync, beat_meta, beat};
      {held_sync, held_meta} <= {held_meta, reference_held};
      if (beat_sync != beat_last) begin
        quiet <= QUIET_START;
        quiet_carries <= '0;
        quiet_top <= 1'b0;
      end else begin
        quiet[1:0] <= quiet[1:0] + 2'd1;
        quiet_carries[0] <= &quiet[1:0];
        quiet[3:2] <= quiet[3:2] + {1'b0, quiet_carries[0]};
        quiet_carries[1] <= quiet_carries[0] && &quiet[3:2];
        quiet[5:4] <= quiet[5:4] + {1'b0, quiet_carries[1]};
        quiet_top <= quiet_top || (quiet_carries[1] && &quiet[5:4]);
      end
      if (quiet_top) starved <= 1'b1;
      else if (held_sync) starved <= 1'b0;
    end

  // starved reaches the sequencer through two stages once the reference runs again
  logic starved_meta, starved_sync;
  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) {reference_held, starved_sync, starved_meta} <= 3'b000;
    else {reference_held, starved_sync, starved_meta} <= {starved_sync, starved_meta, starved};

  // registers
  logic enable_q, ratio16_q, inject_q, override_q, restart_q;
  logic [4:0] band_override_q;
  logic lock_lost_q, band_fail_q, timeout_q, reference_lost_q;
  logic set_lock_lost, set_band_fail, set_timeout, set_reference_lost;
  logic write_ctrl, write_band, write_status;
  logic [3:0] state;
  logic [4:0] code;

  assign write_ctrl = bus_write && bus_addr == ADDR_CTRL;
  assign write_band = bus_write && bus_addr == ADDR_BAND;
  assign write_status = bus_write && bus_addr == ADDR_STATUS;

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      enable_q <= 1'b1;
      ratio16_q <= 1'b1;
      inject_q <= 1'b1;
      override_q <= 1'b0;
      restart_q <= 1'b0;
      band_override_q <= 5'd16;
      lock_lost_q <= 1'b0;
      band_fail_q <= 1'b0;
      timeout_q <= 1'b0;
      reference_lost_q <= 1'b0;
    end else begin
      restart_q <= (write_ctrl && (bus_wdata[4] || bus_wdata[1] != ratio16_q
                                   || bus_wdata[3] != override_q))
                   || (write_band && override_q);
      if (write_ctrl) begin
        enable_q <= bus_wdata[0];
        ratio16_q <= bus_wdata[1];
        inject_q <= bus_wdata[2];
        override_q <= bus_wdata[3];
      end
      if (write_band) band_override_q <= bus_wdata[4:0];
      lock_lost_q <= set_lock_lost || (lock_lost_q && !(write_status && bus_wdata[1]));
      band_fail_q <= set_band_fail || (band_fail_q && !(write_status && bus_wdata[2]));
      timeout_q <= set_timeout || (timeout_q && !(write_status && bus_wdata[3]));
      reference_lost_q <= set_reference_lost
                          || (reference_lost_q && !(write_status && bus_wdata[4]));
    end

  logic [2:0] state_field;
  assign state_field = state == CHECK ? SEARCH[2:0] : state[2:0];

  always_comb
    case (bus_addr)
      ADDR_CTRL: bus_rdata = {4'b0, override_q, inject_q, ratio16_q, enable_q};
      ADDR_BAND: bus_rdata = {3'b0, band_override_q};
      ADDR_STATUS: bus_rdata = {state_field, reference_lost_q, timeout_q, band_fail_q,
                                lock_lost_q, lock};
      default: bus_rdata = {3'b0, code};
    endcase

  // count targets
  logic [COUNT_BITS-1:0] search_target, dead_floor, lock_target;
  assign search_target = ratio16_q ? 10'd192 : 10'd144;
  assign dead_floor = ratio16_q ? 10'd96 : 10'd72;
  assign lock_target = ratio16_q ? 10'd128 : 10'd96;

  logic dead, slow, lock_count_ok, lock_count_reachable;
  logic [COUNT_BITS-1:0] search_error;
  assign dead = window_count < dead_floor;
  assign slow = window_count < search_target;
  assign search_error = slow ? search_target - window_count : window_count - search_target;
  assign lock_count_ok = window_count + 1'b1 >= lock_target && window_count <= lock_target + 1'b1;
  assign lock_count_reachable = window_count + REACH >= lock_target
                                && window_count <= lock_target + REACH;

  logic phase_ok_q;
  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) phase_ok_q <= 1'b0;
    else phase_ok_q <= phase_ok;

  // sequencer
  logic [3:0] state_n;
  logic [TIMER_BITS-1:0] timer, timer_n;
  logic [2:0] step, step_n;
  logic [4:0] code_n, sar, sar_n, best_code, best_code_n, probe_best;
  logic [COUNT_BITS-1:0] best_error, best_error_n;
  logic check_high, check_high_n, check_pending, check_pending_n;
  logic [4:0] good, good_n;
  logic [1:0] windows, windows_n;
  logic inject_latched, inject_latched_n;
  logic [15:0] misses, misses_n;
  logic [4:0] miss_count, miss_count_n;
  logic better, check_fail;
  logic oldest_miss;
  logic [15:0] misses_shifted;

  assign oldest_miss = misses[15];
  assign misses_shifted = {misses[14:0], !phase_ok_q};

  assign better = step == 3'd0 || search_error < best_error;
  assign probe_best = better ? code : best_code;
  // The dead floor applies to counts with hold_mid only. Code 0 clamped low can run far
  // below half the target and still hold it inside its range.
  assign check_fail = check_high ? window_count < search_target
                                 : window_count == '0 || window_count > search_target;

  always_comb begin
    state_n = state;
    timer_n = timer + 1'b1;
    step_n = step;
    code_n = code;
    sar_n = sar;
    best_code_n = best_code;
    best_error_n = best_error;
    check_high_n = check_high;
    check_pending_n = check_pending;
    good_n = good;
    windows_n = windows;
    inject_latched_n = inject_latched;
    misses_n = misses;
    miss_count_n = miss_count;
    toggle = 1'b0;
    // reference_held is starved_sync one cycle later, so this is the first cycle that sees a
    // stopped reference; the sticky bits take it whatever the state
    set_reference_lost = starved_sync && !reference_held;
    set_lock_lost = set_reference_lost && state == LOCKED;
    set_band_fail = 1'b0;
    set_timeout = 1'b0;

    if (!enable_q) begin
      state_n = IDLE;
      timer_n = '0;
    end else if (restart_q || state == IDLE) begin
      // a restart, a ratio write or an override write runs the band search again
      state_n = BIAS;
      timer_n = 9'd1;
      step_n = '0;
      sar_n = '0;
      code_n = override_q ? band_override_q : 5'd16;
      best_code_n = code_n;
      best_error_n = '1;
      check_pending_n = 1'b0;
    end else if (starved_sync && state != FAIL) begin
      // The reference stopped. Bias holds, with vctrl clamped towards mid-window and injection
      // off, until the watchdog has seen the reference again, and the search starts again, since
      // the reference may return at the other end of its range. Band fail stays until a restart.
      state_n = BIAS;
      timer_n = 9'd1;
      step_n = '0;
      sar_n = '0;
      code_n = override_q ? band_override_q : 5'd16;
      best_code_n = code_n;
      best_error_n = '1;
      check_pending_n = 1'b0;
    end else begin
      case (state)
        BIAS:
          if (timer == BIAS_CYCLES) begin
            timer_n = 9'd1;
            good_n = '0;
            if (override_q) begin
              state_n = TRACK;
            end else begin
              state_n = SEARCH;
              toggle = 1'b1;
            end
          end

        SEARCH: begin
          if (timer == SEARCH_WINDOW) toggle = 1'b1;
          if (timer == SEARCH_WINDOW + READ_DELAY) begin
            if (dead) begin
              state_n = FAIL;
              set_band_fail = 1'b1;
            end else begin
              best_code_n = probe_best;
              if (better) best_error_n = search_error;
              sar_n = slow ? code : sar;
              timer_n = 9'd1;
              if (step == 3'd4) begin
                if (sar_n == 5'd31) begin
                  state_n = CHECK;
                  check_high_n = 1'b1;
                  code_n = 5'd31;
                end else if (sar_n == 5'd0) begin
                  state_n = CHECK;
                  check_high_n = 1'b0;
                  code_n = 5'd0;
                end else begin
                  state_n = TRACK;
                  good_n = '0;
                  code_n = probe_best;
                end
              end else begin
                step_n = step + 1'b1;
                code_n = sar_n | (5'b10000 >> (step + 1'b1));
                toggle = 1'b1;
              end
            end
          end
        end

        // The next state starts tracking while the end-code count drains, and drops to
        // FAIL if that count shows the end band cannot reach the target.
        CHECK: begin
          if (timer == CHECK_SETTLE) toggle = 1'b1;
          if (timer == CHECK_SETTLE + SEARCH_WINDOW) begin
            toggle = 1'b1;
            state_n = TRACK;
            timer_n = 9'd1;
            good_n = '0;
            check_pending_n = 1'b1;
          end
        end

        TRACK: begin
          good_n = phase_ok_q ? (good == TRACK_GOOD ? good : good + 1'b1) : '0;
          if (check_pending && timer == READ_DELAY) begin
            check_pending_n = 1'b0;
            if (check_fail) begin
              state_n = FAIL;
              set_band_fail = 1'b1;
            end
          end else if (good_n == TRACK_GOOD) begin
            state_n = SETTLE;
            timer_n = 9'd1;
            inject_latched_n = inject_q;
          end else if (timer == TRACK_LIMIT) begin
            // a tracking timeout runs the band search again and says so
            set_timeout = 1'b1;
            state_n = BIAS;
            timer_n = 9'd1;
            step_n = '0;
            sar_n = '0;
            code_n = override_q ? band_override_q : 5'd16;
            best_error_n = '1;
          end
        end

        SETTLE:
          if (timer == INJECTION_SETTLE) begin
            toggle = 1'b1;
            state_n = QUALIFY;
            timer_n = 9'd1;
            windows_n = '0;
          end

        // A phase_ok miss or a count off by more than one returns to tracking at the band in
        // use with injection off; a count outside the band's reach runs the search.
        QUALIFY: begin
          if (timer == LOCK_WINDOW) begin
            toggle = 1'b1;
            timer_n = 9'd1;
            windows_n = windows + 1'b1;
          end
          if (timer == READ_DELAY && windows != 2'd0 && !lock_count_reachable) begin
            state_n = BIAS;
            timer_n = 9'd1;
            step_n = '0;
            sar_n = '0;
            code_n = override_q ? band_override_q : 5'd16;
            best_error_n = '1;
          end else if (!phase_ok_q || (timer == READ_DELAY && windows != 2'd0
                                       && !lock_count_ok)) begin
            state_n = TRACK;
            timer_n = 9'd1;
            good_n = '0;
          end else if (timer == READ_DELAY && windows == 2'd2) begin
            state_n = LOCKED;
            misses_n = '0;
            miss_count_n = '0;
          end
        end

        // Loss of lock returns to tracking at the band in use with injection off; a count
        // outside the band's reach runs the search.
        LOCKED: begin
          misses_n = misses_shifted;
          miss_count_n = miss_count + {4'b0, !phase_ok_q} - {4'b0, oldest_miss};
          if (timer == LOCK_WINDOW) begin
            toggle = 1'b1;
            timer_n = 9'd1;
          end
          if (timer == READ_DELAY && !lock_count_reachable) begin
            set_lock_lost = 1'b1;
            state_n = BIAS;
            timer_n = 9'd1;
            step_n = '0;
            sar_n = '0;
            code_n = override_q ? band_override_q : 5'd16;
            best_error_n = '1;
          end else if (miss_count_n >= MISS_LIMIT || (timer == READ_DELAY && !lock_count_ok)) begin
            set_lock_lost = 1'b1;
            state_n = TRACK;
            timer_n = 9'd1;
            good_n = '0;
          end
        end

        FAIL: timer_n = timer;

        default: state_n = IDLE;
      endcase
    end
  end

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      state <= IDLE;
      timer <= '0;
      step <= '0;
      code <= 5'd16;
      sar <= '0;
      best_code <= 5'd16;
      best_error <= '1;
      check_high <= 1'b0;
      check_pending <= 1'b0;
      good <= '0;
      windows <= '0;
      inject_latched <= 1'b0;
      misses <= '0;
      miss_count <= '0;
    end else begin
      state <= state_n;
      timer <= timer_n;
      step <= step_n;
      code <= code_n;
      sar <= sar_n;
      best_code <= best_code_n;
      best_error <= best_error_n;
      check_high <= check_high_n;
      check_pending <= check_pending_n;
      good <= good_n;
      windows <= windows_n;
      inject_latched <= inject_latched_n;
      misses <= misses_n;
      miss_count <= miss_count_n;
    end

  // outputs to the analog core; ratio16 is registered with the restart that a ratio write
  // causes, so that it changes at the edge where lock and inj_en drop
  logic lock_q;
  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      band <= 5'd16;
      ratio16 <= 1'b1;
      inj_en <= 1'b0;
      bias_en <= 1'b0;
      hold_low <= 1'b0;
      hold_mid <= 1'b0;
      hold_high <= 1'b0;
      lock_q <= 1'b0;
    end else begin
      band <= code_n;
      ratio16 <= ratio16_q;
      inj_en <= inject_latched_n && (state_n == SETTLE || state_n == QUALIFY || state_n == LOCKED);
      bias_en <= state_n != IDLE;
      hold_low <= state_n == CHECK && !check_high_n;
      hold_mid <= state_n == BIAS || state_n == SEARCH || state_n == FAIL;
      hold_high <= state_n == CHECK && check_high_n;
      lock_q <= state_n == LOCKED;
    end

  // the watchdog drops lock without waiting for a reference edge
  assign lock = lock_q && !starved;

endmodule
