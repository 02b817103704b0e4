module firmlock_logic #(
  // codes in use from reset until the sequencer and calibration measure them
  parameter logic [3:0]  BAND_START   = 4'd4,
  parameter logic [23:0] FINE_START   = 24'h80_0000,
  parameter logic [15:0] GAIN_START   = 16'd4915,
  parameter logic [7:0]  TARGET_START = 8'd42,
  parameter logic [4:0]  LAP_START    = 5'd14
) (
  input  logic        clk,
  input  logic        rst_n,

  // tdc
  input  logic [13:0] arb,
  input  logic [4:0]  lap,
  input  logic        sat_hi,
  input  logic        sat_lo,
  input  logic        done,
  output logic [4:0]  tdc_lim,
  output logic        tdc_cal,

  // divided clock, dco and divider
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic        div,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [9:0]  dco_u,
  output logic [6:0]  dco_s,
  output logic [1:0]  div_m,

  // status
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,

  // apb3 slave
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr
);
  logic rst_sync_n;

  reset_sync reset (.clk, .rst_n, .rst_sync_n);

  // tdc result, decoded and sampled one REF edge after its START
  logic [7:0]        code, target, target_used;
  logic [6:0]        code_effective;
  logic              saturated;
  logic signed [8:0] error;

  tdc_capture capture (
    .clk, .rst_n(rst_sync_n), .done, .arb, .lap, .sat_hi, .sat_lo, .target(target_used),
    .sample_code(code), .sample_code_effective(code_effective), .sample_saturated(saturated));

  assign error = $signed({2'b0, code_effective}) - $signed({1'b0, target_used});

  // registers and overrides
  logic        loop_enable, gear_auto, lol_clear;
  logic [1:0]  rate, bandwidth;
  logic        band_override_enable, fine_override_enable, gain_override_enable;
  logic        target_override_enable, lap_override_enable, gear_override_enable;
  logic [3:0]  band_override, band;
  logic [23:0] fine_override;
  logic [15:0] gain_override, gain;
  logic [7:0]  target_override;
  logic [4:0]  lap_override;
  logic        gear_override;
  logic        closed, gear, gains_current;
  logic [23:0] fine_average;
  logic [7:0]  fine;

  regs #(
    .BAND_START(BAND_START), .FINE_START(FINE_START), .GAIN_START(GAIN_START),
    .TARGET_START(TARGET_START), .LAP_START(LAP_START)
  ) registers (
    .clk, .rst_n(rst_sync_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .loop_enable, .gear_auto, .rate, .bandwidth, .lol_clear,
    .band_override_enable, .band_override, .fine_override_enable, .fine_override,
    .gain_override_enable, .gain_override, .target_override_enable, .target_override,
    .lap_override_enable, .lap_override, .gear_override_enable, .gear_override,
    .lock, .lol, .cal_fail, .closed, .gear, .gains_current, .band,
    .integrator(fine_average), .fine, .gain, .step(16'd0), .kdco(16'd0),
    .target(target_used), .lap_limit(tdc_lim), .code);

  assign band    = band_override_enable ? (band_override > 4'd9 ? 4'd9 : band_override) : BAND_START;
  assign gain    = gain_override_enable ? gain_override : GAIN_START;
  assign target  = target_override_enable ? target_override : TARGET_START;
  assign tdc_lim = lap_override_enable ? lap_override : LAP_START;
  assign div_m   = rate;

  // loop
  logic [19:0] proportional_acquisition, proportional_tracking;
  logic [23:0] integral_acquisition, integral_tracking;
  logic [27:0] proportional_acquisition_offset, proportional_tracking_offset;
  logic [31:0] integral_acquisition_offset, integral_tracking_offset;

  // gains and their products with the target follow a change of gain, bandwidth or target
  // within 78 periods
  loop_gains #(.GAIN_START(GAIN_START), .TARGET_START(TARGET_START)) gains (
    .clk, .rst_n(rst_sync_n), .gain, .bandwidth, .target,
    .proportional_acquisition, .integral_acquisition,
    .proportional_tracking, .integral_tracking,
    .proportional_acquisition_offset, .integral_acquisition_offset,
    .proportional_tracking_offset, .integral_tracking_offset,
    .target_used, .current(gains_current));

  loop_filter #(.RESET_BAND(BAND_START), .RESET_FINE(FINE_START)) filter (
    .clk, .rst_n(rst_sync_n), .loop_enable, .gains_current, .gear_auto,
    .gear_override_enable, .gear_override, .fine_override_enable, .fine_override,
    .proportional_acquisition, .integral_acquisition,
    .proportional_tracking, .integral_tracking,
    .proportional_acquisition_offset, .integral_acquisition_offset,
    .proportional_tracking_offset, .integral_tracking_offset,
    .code_effective, .error, .saturated, .band,
    .closed, .gear, .fine_average, .fine, .dco_u, .dco_s);

  lock_det lock_detector (
    .clk, .rst_n(rst_sync_n), .closed, .error, .saturated, .lol_clear, .lock, .lol);

  // sequencer, band search, calibration and drift tracking are not built yet
  assign tdc_cal  = 1'b0;
  assign cal_fail = 1'b0;
endmodule
