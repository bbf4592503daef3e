// Reset test for unknown outputs
`timescale 1ns/1ps

module reset_test;
  import clockgen_regs_pkg::*;

  localparam real LCLK_PERIOD = 10.4;

  logic       lclk = 1'b0;
  logic       rst_n;
  logic       div8 = 1'b0, div16 = 1'b0, div32 = 1'b0, div64 = 1'b0;
  logic [7:0] bus_addr = 8'h00;
  logic [7:0] bus_wdata = 8'h00;
  logic       bus_write = 1'b0;
  logic       bus_read = 1'b0;
  logic [7:0] bus_rdata;
  logic       bus_error;
  logic       enable_bias, enable_vco, enable_pfd, enable_buf;
  logic [3:0] band, trim;
  logic       force_low, force_mid, force_high, locked;

  int unknowns = 0;

  clockgen_logic dut (.*);

  always #(LCLK_PERIOD / 2.0) lclk = ~lclk;

  // Count unknown output bits at one point
  task automatic check(input string name);
    logic [26:0] outputs;
    int found;
    outputs = {bus_rdata, bus_error, enable_bias, enable_vco, enable_pfd, enable_buf,
               band, trim, force_low, force_mid, force_high, locked};
    found = 0;
    for (int i = 0; i < $bits(outputs); i++) if ($isunknown(outputs[i])) found++;
    unknowns += found;
    $display("reset_test: %-28s %0d unknown output bits (%b)", name, found, outputs);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge lclk);
    #(LCLK_PERIOD / 4.0);
  endtask

  // Write one register
  task automatic write_register(input logic [7:0] address, input logic [7:0] data);
    @(negedge lclk);
    bus_addr = address;
    bus_wdata = data;
    bus_write = 1'b1;
    @(negedge lclk);
    bus_write = 1'b0;
  endtask

  // Read one register
  task automatic read_register(input logic [7:0] address);
    @(negedge lclk);
    bus_addr = address;
    bus_read = 1'b1;
    @(negedge lclk);
    bus_read = 1'b0;
  endtask

  initial begin
    // Assert reset from an unknown power-up level with the dividers idle
    #1 rst_n = 1'b0;
    cycles(2);
    check("reset, 2 cycles");
    cycles(10);
    check("reset, 12 cycles");

    // Release and check at several points
    rst_n = 1'b1;
    cycles(1);
    check("release, 1 cycle");
    cycles(3);
    check("release, 4 cycles");
    cycles(50);
    check("release, 54 cycles");

    // Read a register and start with no divider clock
    read_register(ADDR_STATUS);
    cycles(1);
    check("status read");
    write_register(ADDR_CTRL, 8'h03);
    cycles(20);
    check("start-up, 20 cycles");
    cycles(DEFAULT_STARTUP_CYCLES);
    check("band search");
    cycles(4 * (DEFAULT_SETTLE_CYCLES + DEFAULT_SEARCH_WINDOW));
    check("after no count");
    read_register(ADDR_FAIL);
    cycles(1);
    check("fail read");

    // Refuse a write to a missing register
    write_register(8'hff, 8'h01);
    cycles(1);
    check("refused write");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
