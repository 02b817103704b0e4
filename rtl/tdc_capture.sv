module tdc_capture (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        done,
  input  logic [13:0] arb,
  input  logic [4:0]  lap,
  input  logic        sat_hi,
  input  logic        sat_lo,
  input  logic [7:0]  target,
  output logic [7:0]  sample_code,
  output logic [6:0]  sample_code_effective,
  output logic        sample_saturated
);
  logic [13:0] held_arb;
  logic [4:0]  held_lap;
  logic        held_sat_hi, held_sat_lo, held_toggle;
  logic [7:0]  decoded_code;
  logic [6:0]  decoded_code_effective;
  logic        decoded_saturated;
  logic        sample_toggle;

  // done domain
  always_ff @(posedge done or negedge rst_n)
    if (!rst_n) begin
      {held_arb, held_lap, held_sat_hi, held_sat_lo} <= '0;
      held_toggle <= 1'b0;
    end else begin
      {held_arb, held_lap, held_sat_hi, held_sat_lo} <= {arb, lap, sat_hi, sat_lo};
      held_toggle <= ~held_toggle;
    end

  // timing exception: done rises at least 2 ns before the next REF edge (a conversion ends
  // within 8 ns of its START, the tdc_conversion limit), so the held result crosses into clk at
  // a fixed phase and one register stage samples it as it is, with no synchroniser. Time the
  // paths from done to clk as 2 ns paths. The decoder then works in clk's own period, on the
  // sampled result and the target of the sample's edge, so its outputs equal, edge for edge,
  // those of a decoder in front of registers sampled at that edge.
  logic [13:0] sampled_arb;
  logic [4:0]  sampled_lap;
  logic        sampled_sat_hi, sampled_sat_lo, sampled_toggle, sampled;
  logic [7:0]  sampled_target;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {sampled_arb, sampled_lap, sampled_sat_hi, sampled_sat_lo} <= '0;
      sampled_target <= '0;
      sampled_toggle <= 1'b0;
      sample_toggle  <= 1'b0;
      sampled        <= 1'b0;
    end else begin
      {sampled_arb, sampled_lap, sampled_sat_hi, sampled_sat_lo} <= {held_arb, held_lap, held_sat_hi, held_sat_lo};
      sampled_target <= target;
      sampled_toggle <= held_toggle;
      sample_toggle  <= sampled_toggle;
      sampled        <= 1'b1;
    end

  tdc_decode decode (
    .arb(sampled_arb), .lap(sampled_lap), .sat_hi(sampled_sat_hi), .sat_lo(sampled_sat_lo), .code(decoded_code));

  phase_error error (
    .target(sampled_target), .code(decoded_code), .fresh(sampled_toggle ^ sample_toggle),
    .sat_hi(sampled_sat_hi), .sat_lo(sampled_sat_lo),
    .code_effective(decoded_code_effective), .saturated(decoded_saturated));

  // the reset values until the first sample
  assign sample_code           = sampled ? decoded_code : '0;
  assign sample_code_effective = sampled ? decoded_code_effective : '0;
  assign sample_saturated      = sampled ? decoded_saturated : 1'b1;
endmodule
