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
  logic [7:0]  held_code;
  logic [6:0]  held_code_effective;
  logic        held_saturated;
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

  tdc_decode decode (
    .arb(held_arb), .lap(held_lap), .sat_hi(held_sat_hi), .sat_lo(held_sat_lo), .code(held_code));

  phase_error error (
    .target, .code(held_code), .fresh(held_toggle ^ sample_toggle),
    .sat_hi(held_sat_hi), .sat_lo(held_sat_lo),
    .code_effective(held_code_effective), .saturated(held_saturated));

  // timing exception: done rises at least 2 ns before the next REF edge (a conversion ends
  // within 8 ns of its START, the tdc_conversion limit), so the held result crosses into clk at
  // a fixed phase, through the decoder, and one register stage samples it. Time the paths from
  // done to clk as 2 ns paths with no synchroniser; the decoder then spends that window.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sample_code           <= '0;
      sample_code_effective <= '0;
      sample_saturated      <= 1'b1;
      sample_toggle         <= 1'b0;
    end else begin
      sample_code           <= held_code;
      sample_code_effective <= held_code_effective;
      sample_saturated      <= held_saturated;
      sample_toggle         <= held_toggle;
    end
endmodule
