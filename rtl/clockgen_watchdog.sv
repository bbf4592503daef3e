// Logic clock watchdog

module clockgen_watchdog #(
  parameter int LIMIT = 16
) (
  input  logic lclk,
  input  logic lclk_rst_n,
  input  logic div64,
  input  logic div64_rst_n,
  output logic stalled,
  output logic stalled_sampled,
  output logic stall_event
);

  localparam int COUNT_BITS = $clog2(LIMIT + 1);

  logic [1:0] beat_count;
  logic heartbeat;
  logic heartbeat_sampled, heartbeat_last;
  logic [COUNT_BITS-1:0] quiet_cycles;
  logic acknowledge, acknowledge_sampled;
  logic stalled_last;

  // Toggle a heartbeat every second lclk cycle
  // A quarter of lclk keeps every level of the heartbeat visible to div64
  // from half to eight times the lclk rate.
  always_ff @(posedge lclk or negedge lclk_rst_n) begin
    if (!lclk_rst_n) beat_count <= 2'b00;
    else beat_count <= beat_count + 1'b1;
  end

  assign heartbeat = beat_count[1];

  clockgen_sync heartbeat_sync (
    .clk(div64), .rst_n(div64_rst_n), .in(heartbeat), .out(heartbeat_sampled)
  );

  clockgen_sync acknowledge_sync (
    .clk(div64), .rst_n(div64_rst_n), .in(acknowledge), .out(acknowledge_sampled)
  );

  // Count div64 cycles since the last heartbeat change
  always_ff @(posedge div64 or negedge div64_rst_n) begin
    if (!div64_rst_n) begin
      heartbeat_last <= 1'b0;
      quiet_cycles <= '0;
      stalled <= 1'b0;
    end else begin
      heartbeat_last <= heartbeat_sampled;

      if (heartbeat_sampled != heartbeat_last) quiet_cycles <= '0;
      else if (quiet_cycles != COUNT_BITS'(LIMIT)) quiet_cycles <= quiet_cycles + 1'b1;

      if (quiet_cycles == COUNT_BITS'(LIMIT)) stalled <= 1'b1;
      else if (acknowledge_sampled) stalled <= 1'b0;
    end
  end

  // Report a stall once lclk runs again
  clockgen_sync stalled_sync (
    .clk(lclk), .rst_n(lclk_rst_n), .in(stalled), .out(stalled_sampled)
  );

  always_ff @(posedge lclk or negedge lclk_rst_n) begin
    if (!lclk_rst_n) begin
      stalled_last <= 1'b0;
      acknowledge <= 1'b0;
      stall_event <= 1'b0;
    end else begin
      stalled_last <= stalled_sampled;
      acknowledge <= stalled_sampled;
      stall_event <= stalled_sampled && !stalled_last;
    end
  end

endmodule
