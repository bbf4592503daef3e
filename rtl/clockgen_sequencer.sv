// Calibration and lock sequencer

module clockgen_sequencer
  import clockgen_regs_pkg::*;
#(
  parameter int POSITION_BITS   = 14,
  parameter int BIAS_CYCLES     = DEFAULT_BIAS_CYCLES,
  parameter int STARTUP_CYCLES  = DEFAULT_STARTUP_CYCLES,
  parameter int SETTLE_CYCLES   = DEFAULT_SETTLE_CYCLES,
  parameter int SEARCH_WINDOW   = DEFAULT_SEARCH_WINDOW,
  parameter int CHECK_WINDOW    = DEFAULT_CHECK_WINDOW,
  parameter int LOCK_WINDOW     = DEFAULT_LOCK_WINDOW,
  parameter int TIMEOUT_WINDOWS = DEFAULT_TIMEOUT_WINDOWS,
  parameter int ACQUIRE_WINDOWS = DEFAULT_ACQUIRE_WINDOWS,
  parameter int LOCK_TOLERANCE  = DEFAULT_LOCK_TOLERANCE,
  parameter int SLIP_THRESHOLD  = DEFAULT_SLIP_THRESHOLD,
  parameter int TRIM_PRODUCT    = DEFAULT_TRIM_PRODUCT
) (
  input  logic                     clk,
  input  logic                     rst_n,

  input  logic                     enable,
  input  logic                     start,
  input  logic                     auto_relock,
  input  logic                     band_override,
  input  logic                     trim_override,
  input  logic [3:0]               band_value,
  input  logic [3:0]               trim_value,

  input  logic [POSITION_BITS-1:0] position,
  input  logic                     position_valid,
  input  logic                     stall_event,

  output logic                     enable_bias,
  output logic                     enable_vco,
  output logic                     enable_pfd,
  output logic [3:0]               band,
  output logic [3:0]               trim,
  output logic                     force_low,
  output logic                     force_mid,
  output logic                     force_high,
  output logic                     locked,

  output state_t                   state,
  output fail_t                    fail_reason,
  output loss_t                    loss_reason,
  output logic                     lost_lock_set,
  output logic                     search_done,
  output logic                     search_failed,
  output logic                     trim_done,
  output logic                     no_count,
  output logic                     timeout,
  output logic [15:0]              count,
  output logic [7:0]               gain
);

  typedef enum logic [1:0] {
    LEVEL_NONE,
    LEVEL_LOW,
    LEVEL_MID,
    LEVEL_HIGH
  } level_t;

  typedef enum logic [1:0] {
    MEASURE_IDLE,
    MEASURE_SETTLE,
    MEASURE_COUNT
  } measure_t;

  localparam logic [15:0] SEARCH_TARGET = 16'(16 * SEARCH_WINDOW);
  localparam logic [15:0] CHECK_TARGET = 16'(16 * CHECK_WINDOW);
  localparam logic [15:0] LOCK_TARGET = 16'(16 * LOCK_WINDOW);

  // Measurement engine
  measure_t                 measure_state;
  logic                     measure_start, measure_chain;
  logic [15:0]              measure_settle, measure_window;
  logic [15:0]              measure_timer;
  logic [POSITION_BITS-1:0] start_position;
  logic                     start_valid;
  logic [$clog2(TIMEOUT_WINDOWS+1)-1:0] measure_tries;
  logic                     measure_done, measure_timeout;
  logic [15:0]              measure_count;

  // Sequencer
  level_t      level;
  logic [15:0] timer;
  logic [1:0]  search_bit;
  logic [3:0]  search_result;
  logic        search_floor;
  logic [15:0] count_below, count_above, count_mid;
  logic        have_below, have_above, have_mid;
  logic [15:0] count_low, count_high;
  logic        neighbour_tried;
  logic [15:0] lock_sum, lock_reference;
  logic [15:0] lock_history [4];
  logic [7:0]  lock_windows;

  logic        window_done, window_timeout;
  logic [15:0] dcount;
  logic [3:0]  trim_table;
  logic [15:0] error_now, sum_now, lock_drift, lock_slip;
  logic [15:0] distance_low, distance_mid, distance_high, mid_estimate;

  function automatic logic [15:0] distance(input logic [15:0] a, input logic [15:0] b);
    distance = (a > b) ? a - b : b - a;
  endfunction

  function automatic logic [15:0] magnitude(input logic [15:0] value);
    magnitude = value[15] ? -value : value;
  endfunction

  // Time the settle wait and the windows
  // A chained window starts on the sample that ended the previous one, so the
  // lock windows run back to back and their errors sum to the phase drift.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      measure_state <= MEASURE_IDLE;
      measure_timer <= '0;
      start_position <= '0;
      start_valid <= 1'b0;
      measure_tries <= '0;
      measure_done <= 1'b0;
      measure_timeout <= 1'b0;
      measure_count <= '0;
    end else begin
      measure_done <= 1'b0;
      measure_timeout <= 1'b0;

      case (measure_state)
        MEASURE_SETTLE: begin
          if (measure_timer == 16'd0) begin
            start_position <= position;
            start_valid <= position_valid;
            measure_timer <= measure_window - 16'd1;
            measure_state <= MEASURE_COUNT;
          end else begin
            measure_timer <= measure_timer - 16'd1;
          end
        end

        MEASURE_COUNT: begin
          if (measure_timer != 16'd0) begin
            measure_timer <= measure_timer - 16'd1;
          end else if (start_valid && position_valid) begin
            measure_count <= 16'(POSITION_BITS'(position - start_position));
            measure_done <= 1'b1;
            measure_tries <= '0;
            start_position <= position;
            measure_timer <= measure_window - 16'd1;
            if (!measure_chain) measure_state <= MEASURE_IDLE;
          end else if (measure_tries == $bits(measure_tries)'(TIMEOUT_WINDOWS - 1)) begin
            measure_timeout <= 1'b1;
            measure_state <= MEASURE_IDLE;
          end else begin
            measure_tries <= measure_tries + 1'b1;
            start_position <= position;
            start_valid <= position_valid;
            measure_timer <= measure_window - 16'd1;
          end
        end

        default: ;
      endcase

      // Let a new request override any window in progress
      if (measure_start) begin
        measure_done <= 1'b0;
        measure_timeout <= 1'b0;
        measure_state <= MEASURE_SETTLE;
        measure_timer <= measure_settle;
        measure_tries <= '0;
      end
    end
  end

  // Map the gain to a trim code
  // code = clamp(round(TRIM_PRODUCT / dcount) - 4, 0, 15) is built from
  // fifteen compares: round(P / d) >= m exactly when d <= 2P / (2m - 1).
  always_comb begin
    trim_table = 4'd0;
    for (int m = 5; m <= 19; m++) begin
      if (dcount <= 16'((2 * TRIM_PRODUCT) / (2 * m - 1))) trim_table = trim_table + 4'd1;
    end
  end

  assign dcount = (count_high > count_low) ? count_high - count_low : 16'd0;

  // Compare the forced levels with the target
  assign mid_estimate = 16'((17'(count_low) + 17'(count_high)) >> 1);
  assign distance_low = distance(count_low, CHECK_TARGET);
  assign distance_high = distance(count_high, CHECK_TARGET);
  assign distance_mid = have_mid ? distance(count_mid << 1, CHECK_TARGET) : distance(mid_estimate, CHECK_TARGET);

  // Track the lock sum
  assign error_now = measure_count - LOCK_TARGET;
  assign sum_now = lock_sum + error_now;
  assign lock_drift = magnitude(sum_now - lock_history[3]);
  assign lock_slip = magnitude(sum_now - lock_reference);

  // Ignore a window that ends as a new one is requested
  assign window_done = measure_done && !measure_start;
  assign window_timeout = measure_timeout && !measure_start;

  // Step the sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STATE_IDLE;
      fail_reason <= FAIL_NONE;
      loss_reason <= LOSS_NONE;
      level <= LEVEL_NONE;
      timer <= '0;
      enable_bias <= 1'b0;
      enable_vco <= 1'b0;
      enable_pfd <= 1'b0;
      band <= BAND_RESET[3:0];
      trim <= TRIM_RESET[3:0];
      locked <= 1'b0;
      lost_lock_set <= 1'b0;
      search_done <= 1'b0;
      search_failed <= 1'b0;
      trim_done <= 1'b0;
      no_count <= 1'b0;
      timeout <= 1'b0;
      count <= '0;
      gain <= '0;
      measure_start <= 1'b0;
      measure_chain <= 1'b0;
      measure_settle <= '0;
      measure_window <= '0;
      search_bit <= '0;
      search_result <= '0;
      search_floor <= 1'b0;
      count_below <= '0;
      count_above <= '0;
      count_mid <= '0;
      have_below <= 1'b0;
      have_above <= 1'b0;
      have_mid <= 1'b0;
      count_low <= '0;
      count_high <= '0;
      neighbour_tried <= 1'b0;
      lock_sum <= '0;
      lock_reference <= '0;
      for (int i = 0; i < 4; i++) lock_history[i] <= '0;
      lock_windows <= '0;
    end else begin
      measure_start <= 1'b0;
      lost_lock_set <= 1'b0;

      if (window_done) count <= measure_count;

      case (state)
        STATE_STARTUP: begin
          timer <= timer + 16'd1;
          if (timer == 16'(BIAS_CYCLES)) enable_vco <= 1'b1;
          if (timer == 16'(STARTUP_CYCLES - 1)) begin
            enable_vco <= 1'b1;
            begin_search();
          end
        end

        STATE_SEARCH: begin
          if (window_timeout) fail(FAIL_TIMEOUT);
          else if (window_done) begin
            if (measure_count < (SEARCH_TARGET >> 2)) fail(FAIL_NO_COUNT);
            else if (search_floor) begin
              count_below <= measure_count;
              have_below <= 1'b1;
              search_floor <= 1'b0;
              settle_band(4'd0, measure_count, count_above, have_above);
            end else begin
              step_search();
            end
          end
        end

        STATE_CHECK_LOW: begin
          if (window_timeout) fail(FAIL_TIMEOUT);
          else if (window_done) begin
            if (measure_count < (CHECK_TARGET >> 2)) fail(FAIL_NO_COUNT);
            else begin
              count_low <= measure_count;
              level <= LEVEL_HIGH;
              state <= STATE_CHECK_HIGH;
              request(16'(SETTLE_CYCLES), 16'(CHECK_WINDOW), 1'b0);
            end
          end
        end

        STATE_CHECK_HIGH: begin
          if (window_timeout) fail(FAIL_TIMEOUT);
          else if (window_done) begin
            count_high <= measure_count;
            if (CHECK_TARGET < count_low) try_neighbour(1'b0);
            else if (CHECK_TARGET > measure_count) try_neighbour(1'b1);
            else begin
              search_done <= 1'b1;
              state <= STATE_TRIM;
            end
          end
        end

        STATE_TRIM: begin
          gain <= (dcount > 16'd255) ? 8'd255 : dcount[7:0];
          trim <= trim_override ? trim_value : trim_table;
          trim_done <= 1'b1;
          if (distance_mid <= distance_low && distance_mid <= distance_high) level <= LEVEL_MID;
          else if (distance_low <= distance_high) level <= LEVEL_LOW;
          else level <= LEVEL_HIGH;
          timer <= '0;
          state <= STATE_PRESET;
        end

        STATE_PRESET: begin
          timer <= timer + 16'd1;
          if (timer == 16'(SETTLE_CYCLES - 1)) begin
            level <= LEVEL_NONE;
            enable_pfd <= 1'b1;
            lock_sum <= '0;
            for (int i = 0; i < 4; i++) lock_history[i] <= '0;
            lock_windows <= '0;
            state <= STATE_ACQUIRE;
            request(16'd0, 16'(LOCK_WINDOW), 1'b1);
          end
        end

        STATE_ACQUIRE: begin
          if (window_timeout) fail(FAIL_TIMEOUT);
          else if (window_done) begin
            lock_sum <= sum_now;
            lock_history[0] <= sum_now;
            for (int i = 1; i < 4; i++) lock_history[i] <= lock_history[i-1];
            lock_windows <= lock_windows + 8'd1;
            if (measure_count < (LOCK_TARGET >> 2)) fail(FAIL_NO_COUNT);
            else if (lock_windows >= 8'd3 && lock_drift <= 16'(LOCK_TOLERANCE)) begin
              locked <= 1'b1;
              lock_reference <= sum_now;
              state <= STATE_LOCKED;
            end else if (lock_windows == 8'(ACQUIRE_WINDOWS - 1)) begin
              fail(FAIL_NO_LOCK);
            end
          end
        end

        // Name the loss of lock
        // After a stop longer than the watchdog limit the stall event arrives
        // one cycle ahead of any window that spans the stop, because the
        // divider position passes one register more on its way here.
        STATE_LOCKED: begin
          if (window_done) lock_sum <= sum_now;
          if (stall_event) lose_lock(LOSS_NO_REFERENCE);
          else if (window_timeout) lose_lock(LOSS_TIMEOUT);
          else if (window_done && measure_count < (LOCK_TARGET >> 2)) lose_lock(LOSS_NO_COUNT);
          else if (window_done && lock_slip >= 16'(SLIP_THRESHOLD)) lose_lock(LOSS_SLIP);
        end

        default: ;
      endcase

      // Restart calibration after a stopped lclk
      if (stall_event && (state == STATE_SEARCH || state == STATE_CHECK_LOW || state == STATE_CHECK_HIGH
                          || state == STATE_TRIM || state == STATE_PRESET || state == STATE_ACQUIRE)) begin
        begin_search();
      end

      // Start and stop from the control register
      if (!enable) begin
        state <= STATE_IDLE;
        level <= LEVEL_NONE;
        enable_bias <= 1'b0;
        enable_vco <= 1'b0;
        enable_pfd <= 1'b0;
        locked <= 1'b0;
        measure_chain <= 1'b0;
      end else if (start) begin
        fail_reason <= FAIL_NONE;
        loss_reason <= LOSS_NONE;
        search_done <= 1'b0;
        search_failed <= 1'b0;
        trim_done <= 1'b0;
        no_count <= 1'b0;
        timeout <= 1'b0;
        locked <= 1'b0;
        if (enable_vco && state != STATE_STARTUP) begin
          begin_search();
        end else begin
          state <= STATE_STARTUP;
          timer <= '0;
          enable_bias <= 1'b1;
          enable_pfd <= 1'b0;
          level <= LEVEL_MID;
        end
      end
    end
  end

  // Drive the forcing switches from one level
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      force_low <= 1'b0;
      force_mid <= 1'b0;
      force_high <= 1'b0;
    end else begin
      force_low <= (level == LEVEL_LOW);
      force_mid <= (level == LEVEL_MID);
      force_high <= (level == LEVEL_HIGH);
    end
  end

  // Ask the engine for a window
  task automatic request(input logic [15:0] settle, input logic [15:0] window, input logic chain);
    measure_start <= 1'b1;
    measure_settle <= settle;
    measure_window <= window;
    measure_chain <= chain;
  endtask

  // Open the band search, or skip it under override
  task automatic begin_search();
    fail_reason <= FAIL_NONE;
    search_done <= 1'b0;
    search_failed <= 1'b0;
    trim_done <= 1'b0;
    no_count <= 1'b0;
    timeout <= 1'b0;
    enable_pfd <= 1'b0;
    level <= LEVEL_MID;
    neighbour_tried <= 1'b0;
    have_mid <= 1'b0;
    if (band_override) begin
      band <= band_value;
      level <= LEVEL_LOW;
      state <= STATE_CHECK_LOW;
      request(16'(SETTLE_CYCLES), 16'(CHECK_WINDOW), 1'b0);
    end else begin
      band <= 4'b1000;
      search_bit <= 2'd3;
      search_result <= 4'd0;
      search_floor <= 1'b0;
      have_below <= 1'b0;
      have_above <= 1'b0;
      state <= STATE_SEARCH;
      request(16'(SETTLE_CYCLES), 16'(SEARCH_WINDOW), 1'b0);
    end
  endtask

  // Keep or drop the trial bit and go on to the next one
  // The last kept trial is the lower bracket and the last dropped one the
  // band above it, so both are known without extra windows except when no
  // trial is kept and band 0 has not been measured.
  task automatic step_search();
    logic [3:0] result;
    logic       keep;
    keep = (measure_count <= SEARCH_TARGET);
    result = keep ? band : search_result;
    search_result <= result;
    if (keep) begin
      count_below <= measure_count;
      have_below <= 1'b1;
    end else begin
      count_above <= measure_count;
      have_above <= 1'b1;
    end

    if (search_bit != 2'd0) begin
      search_bit <= search_bit - 2'd1;
      band <= result | (4'b0001 << (search_bit - 2'd1));
      request(16'(SETTLE_CYCLES), 16'(SEARCH_WINDOW), 1'b0);
    end else if (!(keep || have_below)) begin
      band <= 4'd0;
      search_floor <= 1'b1;
      request(16'(SETTLE_CYCLES), 16'(SEARCH_WINDOW), 1'b0);
    end else if (keep) begin
      settle_band(result, measure_count, count_above, have_above);
    end else begin
      settle_band(result, count_below, measure_count, 1'b1);
    end
  endtask

  // Keep the nearer bracketing band and check it at the forced levels
  task automatic settle_band(input logic [3:0] result, input logic [15:0] below,
                             input logic [15:0] above, input logic above_known);
    logic pick_above;
    pick_above = above_known && result != 4'd15
                 && distance(above, SEARCH_TARGET) < distance(below, SEARCH_TARGET);
    band <= pick_above ? result + 4'd1 : result;
    count_mid <= pick_above ? above : below;
    have_mid <= 1'b1;
    level <= LEVEL_LOW;
    state <= STATE_CHECK_LOW;
    request(16'(SETTLE_CYCLES), 16'(CHECK_WINDOW), 1'b0);
  endtask

  // Try the neighbouring band once before failing
  task automatic try_neighbour(input logic upward);
    if (band_override || neighbour_tried || (upward ? band == 4'd15 : band == 4'd0)) begin
      fail(FAIL_OUT_OF_RANGE);
    end else begin
      neighbour_tried <= 1'b1;
      have_mid <= 1'b0;
      band <= upward ? band + 4'd1 : band - 4'd1;
      level <= LEVEL_LOW;
      state <= STATE_CHECK_LOW;
      request(16'(SETTLE_CYCLES), 16'(CHECK_WINDOW), 1'b0);
    end
  endtask

  // Drop lock with its reason, then search again or stop
  task automatic lose_lock(input loss_t reason);
    locked <= 1'b0;
    lost_lock_set <= 1'b1;
    loss_reason <= reason;
    if (auto_relock) begin_search();
    else state <= STATE_LOST;
  endtask

  // Stop with a reason
  task automatic fail(input fail_t reason);
    fail_reason <= reason;
    search_failed <= 1'b1;
    if (reason == FAIL_NO_COUNT) no_count <= 1'b1;
    if (reason == FAIL_TIMEOUT || reason == FAIL_NO_LOCK) timeout <= 1'b1;
    enable_pfd <= 1'b0;
    level <= LEVEL_MID;
    measure_chain <= 1'b0;
    state <= STATE_FAILED;
  endtask

endmodule
