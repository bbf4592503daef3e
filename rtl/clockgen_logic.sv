// Clock generator logic

module clockgen_logic
  import clockgen_regs_pkg::*;
#(
  parameter int STARTUP_CYCLES  = DEFAULT_STARTUP_CYCLES,
  parameter int BIAS_CYCLES     = DEFAULT_BIAS_CYCLES,
  parameter int SETTLE_CYCLES   = DEFAULT_SETTLE_CYCLES,
  parameter int SEARCH_WINDOW   = DEFAULT_SEARCH_WINDOW,
  parameter int CHECK_WINDOW    = DEFAULT_CHECK_WINDOW,
  parameter int LOCK_WINDOW     = DEFAULT_LOCK_WINDOW,
  parameter int TIMEOUT_WINDOWS = DEFAULT_TIMEOUT_WINDOWS,
  parameter int ACQUIRE_WINDOWS = DEFAULT_ACQUIRE_WINDOWS,
  parameter int LOCK_TOLERANCE  = DEFAULT_LOCK_TOLERANCE,
  parameter int SLIP_THRESHOLD  = DEFAULT_SLIP_THRESHOLD,
  parameter int TRIM_PRODUCT    = DEFAULT_TRIM_PRODUCT,
  parameter int WATCHDOG_CYCLES = DEFAULT_WATCHDOG_CYCLES,
  parameter int COARSE_BITS     = 10
) (
  input  logic       lclk,
  input  logic       rst_n,
  input  logic       div8,
  input  logic       div16,
  input  logic       div32,
  input  logic       div64,
  input  logic [7:0] bus_addr,
  input  logic [7:0] bus_wdata,
  input  logic       bus_write,
  input  logic       bus_read,
  output logic [7:0] bus_rdata,
  output logic       bus_error,
  output logic       enable_bias,
  output logic       enable_vco,
  output logic       enable_pfd,
  output logic       enable_buf,
  output logic [3:0] band,
  output logic [3:0] trim,
  output logic       force_low,
  output logic       force_mid,
  output logic       force_high,
  output logic       locked
);

  localparam int POSITION_BITS = COARSE_BITS + 4;

  logic lclk_rst_n, div8_rst_n, div64_rst_n;

  logic enable, start, auto_relock, band_override, trim_override;
  logic [3:0] band_value, trim_value;

  logic [POSITION_BITS-1:0] position;
  logic position_valid;
  logic stalled, stalled_sampled, stall_event;

  logic locked_sequencer, locked_status, lost_lock_set;
  logic search_done, search_failed, trim_done, no_count, timeout;
  state_t state;
  fail_t fail_reason;
  loss_t loss_reason;
  logic [15:0] count;
  logic [7:0] gain;

  // Release reset in each clock domain
  clockgen_reset_sync lclk_reset (.clk(lclk), .rst_n(rst_n), .rst_n_sync(lclk_rst_n));
  clockgen_reset_sync div8_reset (.clk(div8), .rst_n(rst_n), .rst_n_sync(div8_rst_n));
  clockgen_reset_sync div64_reset (.clk(div64), .rst_n(rst_n), .rst_n_sync(div64_rst_n));

  // Measure the divider phase
  clockgen_phase #(.COARSE_BITS(COARSE_BITS)) phase (
    .lclk(lclk),
    .lclk_rst_n(lclk_rst_n),
    .div8(div8),
    .div8_rst_n(div8_rst_n),
    .div16(div16),
    .div32(div32),
    .div64(div64),
    .div64_rst_n(div64_rst_n),
    .position(position),
    .position_valid(position_valid)
  );

  // Watch lclk from the divider
  clockgen_watchdog #(.LIMIT(WATCHDOG_CYCLES)) watchdog (
    .lclk(lclk),
    .lclk_rst_n(lclk_rst_n),
    .div64(div64),
    .div64_rst_n(div64_rst_n),
    .stalled(stalled),
    .stalled_sampled(stalled_sampled),
    .stall_event(stall_event)
  );

  // Run calibration and lock detection
  clockgen_sequencer #(
    .POSITION_BITS(POSITION_BITS),
    .BIAS_CYCLES(BIAS_CYCLES),
    .STARTUP_CYCLES(STARTUP_CYCLES),
    .SETTLE_CYCLES(SETTLE_CYCLES),
    .SEARCH_WINDOW(SEARCH_WINDOW),
    .CHECK_WINDOW(CHECK_WINDOW),
    .LOCK_WINDOW(LOCK_WINDOW),
    .TIMEOUT_WINDOWS(TIMEOUT_WINDOWS),
    .ACQUIRE_WINDOWS(ACQUIRE_WINDOWS),
    .LOCK_TOLERANCE(LOCK_TOLERANCE),
    .SLIP_THRESHOLD(SLIP_THRESHOLD),
    .TRIM_PRODUCT(TRIM_PRODUCT)
  ) sequencer (
    .clk(lclk),
    .rst_n(lclk_rst_n),
    .enable(enable),
    .start(start),
    .auto_relock(auto_relock),
    .band_override(band_override),
    .trim_override(trim_override),
    .band_value(band_value),
    .trim_value(trim_value),
    .position(position),
    .position_valid(position_valid),
    .stall_event(stall_event),
    .enable_bias(enable_bias),
    .enable_vco(enable_vco),
    .enable_pfd(enable_pfd),
    .band(band),
    .trim(trim),
    .force_low(force_low),
    .force_mid(force_mid),
    .force_high(force_high),
    .locked(locked_sequencer),
    .state(state),
    .fail_reason(fail_reason),
    .loss_reason(loss_reason),
    .lost_lock_set(lost_lock_set),
    .search_done(search_done),
    .search_failed(search_failed),
    .trim_done(trim_done),
    .no_count(no_count),
    .timeout(timeout),
    .count(count),
    .gain(gain)
  );

  // Serve the register bus
  clockgen_regs registers (
    .clk(lclk),
    .rst_n(lclk_rst_n),
    .bus_addr(bus_addr),
    .bus_wdata(bus_wdata),
    .bus_write(bus_write),
    .bus_read(bus_read),
    .bus_rdata(bus_rdata),
    .bus_error(bus_error),
    .enable(enable),
    .start(start),
    .auto_relock(auto_relock),
    .band_override(band_override),
    .trim_override(trim_override),
    .band_value(band_value),
    .trim_value(trim_value),
    .locked(locked_status),
    .lost_lock_set(lost_lock_set),
    .search_done(search_done),
    .search_failed(search_failed),
    .trim_done(trim_done),
    .no_count(no_count),
    .timeout(timeout),
    .state(state),
    .fail_reason(fail_reason),
    .loss_reason(loss_reason),
    .band(band),
    .trim(trim),
    .count(count),
    .gain(gain)
  );

  assign enable_buf = enable;

  // Drop lock at once when lclk stops
  // The watchdog flag comes from the div64 domain and gates the output
  // without waiting for an lclk edge that may never come. The bus reads the
  // flag through the watchdog's synchroniser into lclk instead.
  assign locked = locked_sequencer && !stalled;
  assign locked_status = locked_sequencer && !stalled_sampled;

endmodule
