// Register block

module clockgen_regs
  import clockgen_regs_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,

  input  logic [7:0]  bus_addr,
  input  logic [7:0]  bus_wdata,
  input  logic        bus_write,
  input  logic        bus_read,
  output logic [7:0]  bus_rdata,
  output logic        bus_error,

  output logic        enable,
  output logic        start,
  output logic        auto_relock,
  output logic        band_override,
  output logic        trim_override,
  output logic [3:0]  band_value,
  output logic [3:0]  trim_value,

  input  logic        locked,
  input  logic        lost_lock_set,
  input  logic        search_done,
  input  logic        search_failed,
  input  logic        trim_done,
  input  logic        no_count,
  input  logic        timeout,
  input  state_t      state,
  input  fail_t       fail_reason,
  input  loss_t       loss_reason,
  input  logic [3:0]  band,
  input  logic [3:0]  trim,
  input  logic [15:0] count,
  input  logic [7:0]  gain
);

  logic       lost_lock;
  logic [7:0] count_high_latched;
  logic [7:0] read_value;
  logic [7:0] count_low_byte, count_high_byte;

  assign count_low_byte = count[7:0];
  assign count_high_byte = count[15:8];

  // Select the read value
  always_comb begin
    read_value = 8'h00;
    case (bus_addr)
      ADDR_CTRL: begin
        read_value[CTRL_ENABLE_LSB] = enable;
        read_value[CTRL_AUTO_RELOCK_LSB] = auto_relock;
        read_value[CTRL_BAND_OVERRIDE_LSB] = band_override;
        read_value[CTRL_TRIM_OVERRIDE_LSB] = trim_override;
      end
      ADDR_STATUS: begin
        read_value[STATUS_LOCKED_LSB] = locked;
        read_value[STATUS_LOST_LOCK_LSB] = lost_lock;
        read_value[STATUS_SEARCH_DONE_LSB] = search_done;
        read_value[STATUS_SEARCH_FAILED_LSB] = search_failed;
        read_value[STATUS_TRIM_DONE_LSB] = trim_done;
        read_value[STATUS_NO_COUNT_LSB] = no_count;
        read_value[STATUS_TIMEOUT_LSB] = timeout;
        read_value[STATUS_BUS_ERROR_LSB] = bus_error;
      end
      ADDR_STATE: read_value[STATE_STATE_WIDTH-1:0] = state;
      ADDR_BAND: read_value[3:0] = band;
      ADDR_TRIM: read_value[3:0] = trim;
      ADDR_COUNT_LO: read_value = count_low_byte;
      ADDR_COUNT_HI: read_value = count_high_latched;
      ADDR_FAIL: begin
        read_value[FAIL_REASON_LSB +: FAIL_REASON_WIDTH] = fail_reason;
        read_value[FAIL_LOSS_LSB +: FAIL_LOSS_WIDTH] = loss_reason;
      end
      ADDR_GAIN: read_value = gain;
      default: read_value = 8'h00;
    endcase
  end

  // Serve bus accesses
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bus_rdata <= 8'h00;
      bus_error <= 1'b0;
      enable <= CTRL_RESET[CTRL_ENABLE_LSB];
      start <= 1'b0;
      auto_relock <= CTRL_RESET[CTRL_AUTO_RELOCK_LSB];
      band_override <= CTRL_RESET[CTRL_BAND_OVERRIDE_LSB];
      trim_override <= CTRL_RESET[CTRL_TRIM_OVERRIDE_LSB];
      band_value <= BAND_RESET[3:0];
      trim_value <= TRIM_RESET[3:0];
      lost_lock <= 1'b0;
      count_high_latched <= 8'h00;
    end else begin
      start <= 1'b0;

      if (bus_write) begin
        bus_error <= !write_allowed(bus_addr, bus_wdata);
        if (write_allowed(bus_addr, bus_wdata)) begin
          case (bus_addr)
            ADDR_CTRL: begin
              enable <= bus_wdata[CTRL_ENABLE_LSB];
              start <= bus_wdata[CTRL_START_LSB];
              auto_relock <= bus_wdata[CTRL_AUTO_RELOCK_LSB];
              band_override <= bus_wdata[CTRL_BAND_OVERRIDE_LSB];
              trim_override <= bus_wdata[CTRL_TRIM_OVERRIDE_LSB];
            end
            ADDR_STATUS: if (bus_wdata[STATUS_LOST_LOCK_LSB]) lost_lock <= 1'b0;
            ADDR_BAND: band_value <= bus_wdata[3:0];
            ADDR_TRIM: trim_value <= bus_wdata[3:0];
            default: ;
          endcase
        end
      end else if (bus_read) begin
        bus_error <= !read_allowed(bus_addr);
        bus_rdata <= read_value;
        if (bus_addr == ADDR_COUNT_LO) count_high_latched <= count_high_byte;
      end

      // Let a new loss of lock win over a clear in the same cycle
      if (lost_lock_set) lost_lock <= 1'b1;
    end
  end

endmodule
