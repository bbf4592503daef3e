// Divider phase capture

module clockgen_phase #(
  parameter int COARSE_BITS = 10
) (
  input  logic                   lclk,
  input  logic                   lclk_rst_n,
  input  logic                   div8,
  input  logic                   div8_rst_n,
  input  logic                   div16,
  input  logic                   div32,
  input  logic                   div64,
  input  logic                   div64_rst_n,
  output logic [COARSE_BITS+3:0] position,
  output logic                   position_valid
);

  logic [2:0] levels;
  logic [3:0] fall_code, rise_code;
  logic [COARSE_BITS-1:0] coarse, coarse_old;

  logic [3:0] fall_sampled, rise_sampled;
  logic [COARSE_BITS-1:0] coarse_sampled, coarse_old_sampled;

  logic [2:0] fall_index;
  logic fall_known, odd, fine_ok, coarse_ok;
  logic [3:0] fine, fall_next;
  logic fine_upper;
  logic [COARSE_BITS-1:0] coarse_chosen;

  // The levels div16, div32 and div64 form a down-counter that steps on
  // every div8 rising edge and ripples for one to three stage delays after
  // it, 80 to 250 ps a stage and up to 750 ps in all. Read directly by lclk
  // they can be wrong by many sixteenths. They are read instead on the next
  // div8 rising edge, a whole period after the step, when the last ripple has
  // settled and the next one is still a stage delay from div16. The divider
  // domain keeps four registers whose bits change one at a time and never
  // near the ripple:
  //
  //   rise_code   on div8 rising, the Johnson code of the inverted levels
  //   fall_code   on div8 falling, a copy of rise_code
  //   coarse      on div64 rising, a binary count of div64 periods
  //   coarse_old  on div64 falling, a copy of coarse
  //
  // The register levels takes the three levels as they are, with no gate in
  // front of it, and rise_code is loaded on the next div8 rising edge with
  // the code of the count one step beyond them. The levels step exactly once
  // between the two edges, so rise_code gets the value that a direct read of
  // the levels at that edge would give.
  //
  // Each div8 edge moves exactly one bit of {rise_code, fall_code}, so the
  // pair is a unit-distance code of the position modulo 16 sixteenths:
  //   fine = 2 x johnson_index(fall_code) + (rise_code != fall_code)
  // Both codes are rebuilt from the levels every div8 period, so a code upset
  // by a fault or a missed edge is gone within three periods.
  //
  // fine trails the divider by three sixteenths. coarse steps in the ripple
  // that follows the div8 rising edge into fine = 13, and coarse_old in the
  // one into fine = 5. From 5.5 to 6.8 GHz the ripple lands 0.3 to 1.3
  // sixteenths after that edge, and the clock-to-output time adds well under
  // a quarter. A sample that reads fine = 0..7 was taken while the true fine
  // lay between 0 and 8, one step late included, and coarse holds still over
  // that span with more than a sixteenth to spare before it and 5 after it.
  // The same holds for coarse_old and fine = 8..15. The sampled position in
  // sixteenths is therefore
  //   position = {fine[3] ? coarse_old : coarse, fine}
  // and both halves line up: coarse_old = coarse - 1 for fine = 0..4, and
  // coarse_old = coarse for fine = 7..12. Both relations are checked one step
  // clear of their ends (fine = 0..2 and 8..10).
  //
  // lclk samples all four registers on one edge through two-flop
  // synchronisers. At that instant at most one bit of the fine code is
  // moving, and it resolves to the old or the new code, which differ by one
  // sixteenth. The coarse count in use is still. Hence any sample errs by at
  // most one sixteenth.
  //
  // Timing for the flow, with T8 the div8 period (1.18 ns at 6.8 GHz):
  //
  //   div16, div32 and div64 are inputs on div8 rising, with a minimum delay
  //   of one stage (80 ps) and a maximum of the whole ripple (750 ps). This
  //   leaves levels a setup margin of T8 less 750 ps (426 ps at 6.8 GHz) for
  //   the input wiring and the flop setup, and a hold margin of 80 ps for the
  //   flop hold and the div8 insertion delay beyond the TSPC stage. In the
  //   stock flow the flop setup alone took about 290 ps of it at the slow
  //   corner, and a Johnson decode ahead of the register missed setup by
  //   180 ps. div64 is also the clock of coarse, and these delays apply to
  //   its use as data only.
  //
  //   levels to rise_code is a whole div8 period. rise_code to fall_code and
  //   the reset of fall_code are half-cycle paths of T8 / 2 (588 ps at
  //   6.8 GHz). coarse to coarse_old is a half-cycle path of the div64 domain
  //   (4.7 ns at 6.8 GHz).
  //
  //   Every path into the first synchroniser stages is asynchronous. Cut it
  //   from the lclk checks but hold it to a maximum of T8 / 2, flop setup
  //   included and clock latency left out. Bits of the fine code move T8 / 2
  //   apart, so a longer path could let a sample see a later bit move without
  //   the earlier one.

  // Johnson code of the count of div8 rising edges
  function automatic logic [3:0] johnson(input logic [2:0] count);
    case (count)
      3'd0: johnson = 4'b0000;
      3'd1: johnson = 4'b0001;
      3'd2: johnson = 4'b0011;
      3'd3: johnson = 4'b0111;
      3'd4: johnson = 4'b1111;
      3'd5: johnson = 4'b1110;
      3'd6: johnson = 4'b1100;
      default: johnson = 4'b1000;
    endcase
  endfunction

  // Read the settled levels on div8 rising
  // The reset value stands for a count of 7, so that rise_code keeps its own
  // reset code of count 0 on the first edge.
  always_ff @(posedge div8 or negedge div8_rst_n) begin
    if (!div8_rst_n) levels <= 3'b000;
    else levels <= {div64, div32, div16};
  end

  // Code the count one step beyond the levels read
  always_ff @(posedge div8 or negedge div8_rst_n) begin
    if (!div8_rst_n) rise_code <= 4'b0000;
    else rise_code <= johnson(~levels + 3'd1);
  end

  // Copy the code on div8 falling
  always_ff @(negedge div8 or negedge div8_rst_n) begin
    if (!div8_rst_n) fall_code <= 4'b0000;
    else fall_code <= rise_code;
  end

  // Count div64 periods on both edges
  always_ff @(posedge div64 or negedge div64_rst_n) begin
    if (!div64_rst_n) coarse <= '0;
    else coarse <= coarse + 1'b1;
  end

  // Reset coarse_old one below coarse so that a stopped divider reads as consistent
  always_ff @(negedge div64 or negedge div64_rst_n) begin
    if (!div64_rst_n) coarse_old <= '1;
    else coarse_old <= coarse;
  end

  // Synchronise into lclk
  clockgen_sync #(.WIDTH(8)) fine_sync (
    .clk(lclk), .rst_n(lclk_rst_n),
    .in({rise_code, fall_code}), .out({rise_sampled, fall_sampled})
  );

  clockgen_sync #(.WIDTH(2 * COARSE_BITS), .RESET({{COARSE_BITS{1'b0}}, {COARSE_BITS{1'b1}}})) coarse_sync (
    .clk(lclk), .rst_n(lclk_rst_n),
    .in({coarse, coarse_old}), .out({coarse_sampled, coarse_old_sampled})
  );

  // Decode the fine position
  always_comb begin
    fall_known = 1'b1;
    case (fall_sampled)
      4'b0000: fall_index = 3'd0;
      4'b0001: fall_index = 3'd1;
      4'b0011: fall_index = 3'd2;
      4'b0111: fall_index = 3'd3;
      4'b1111: fall_index = 3'd4;
      4'b1110: fall_index = 3'd5;
      4'b1100: fall_index = 3'd6;
      4'b1000: fall_index = 3'd7;
      default: begin
        fall_index = 3'd0;
        fall_known = 1'b0;
      end
    endcase
  end

  assign fall_next = {fall_sampled[2:0], ~fall_sampled[3]};
  assign odd = (rise_sampled != fall_sampled);
  assign fine_ok = fall_known && (!odd || rise_sampled == fall_next);
  assign fine = {fall_index, odd};
  assign fine_upper = fine[3];

  // Pick the still coarse count and check the other
  always_comb begin
    coarse_chosen = fine_upper ? coarse_old_sampled : coarse_sampled;
    case (fine)
      4'd0, 4'd1, 4'd2: coarse_ok = (coarse_sampled == coarse_old_sampled + 1'b1);
      4'd8, 4'd9, 4'd10: coarse_ok = (coarse_sampled == coarse_old_sampled);
      default: coarse_ok = 1'b1;
    endcase
  end

  // Register the position
  always_ff @(posedge lclk or negedge lclk_rst_n) begin
    if (!lclk_rst_n) begin
      position <= '0;
      position_valid <= 1'b0;
    end else begin
      position <= {coarse_chosen, fine};
      position_valid <= fine_ok && coarse_ok;
    end
  end

endmodule
