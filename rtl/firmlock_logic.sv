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
  output logic        tdc_win,
  input  logic [12:0] cnt_s,
  input  logic [12:0] cnt_f,

  // divided clock, dco and divider
  input  logic        div,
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

  // tdc result, decoded and sampled one REF edge after its START; the error in sixteenths of a
  // code against the target in use
  logic [7:0]         code, target_whole;
  logic [11:0]        target, target_used;
  logic [6:0]         code_effective;
  logic               saturated;
  logic signed [12:0] error;

  assign target_whole = 8'((13'(target_used) + 13'd8) >> 4);

  tdc_capture capture (
    .clk, .rst_n(rst_sync_n), .done, .arb, .lap, .sat_hi, .sat_lo, .target(target_whole),
    .sample_code(code), .sample_code_effective(code_effective), .sample_saturated(saturated));

  assign error = signed'({2'b0, code_effective, 4'b0}) - signed'({1'b0, target_used});

  // lock and loss windows: 40 ps and 250 ps against the 500 ps that the target stands for
  logic [12:0] lock_window, loss_window;
  logic [20:0] lock_product;

  assign lock_product = 21'(target_used) * 21'd82;
  assign lock_window  = 13'(lock_product >> 10);
  assign loss_window  = 13'(target_used >> 1);

  // registers and overrides
  logic        loop_enable, gear_auto, lol_clear, sequence_enable, step_track, restart;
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

  // calibration results
  logic [15:0]        gain_calibrated, step_calibrated, step_next;
  logic [11:0]        target_calibrated;
  logic [4:0]         lap_calibrated;
  logic [3:0]         state_code, fail_cause;
  logic [15:0]        kdco_khz;
  logic signed [13:0] residual_used;
  logic signed [15:0] frozen_offset;
  logic [12:0]        count_slow, count_fast;

  regs #(
    .BAND_START(BAND_START), .FINE_START(FINE_START), .GAIN_START(GAIN_START),
    .TARGET_START(TARGET_START), .LAP_START(LAP_START)
  ) registers (
    .clk, .rst_n(rst_sync_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .loop_enable, .gear_auto, .sequence_enable, .step_track, .restart, .rate, .bandwidth, .lol_clear,
    .band_override_enable, .band_override, .fine_override_enable, .fine_override,
    .gain_override_enable, .gain_override, .target_override_enable, .target_override,
    .lap_override_enable, .lap_override, .gear_override_enable, .gear_override,
    .lock, .lol, .cal_fail, .closed, .gear, .gains_current, .state(state_code), .fail_cause,
    .band, .integrator(fine_average), .fine, .gain, .step(step_calibrated), .kdco(kdco_khz),
    .target(target_used), .lap_limit(tdc_lim), .code, .lock_window, .loss_window,
    .residual(residual_used), .frozen_offset, .count_slow, .count_fast);

  assign gain    = gain_override_enable ? gain_override : gain_calibrated;
  assign target  = target_override_enable ? {target_override, 4'b0} : target_calibrated;
  assign tdc_lim = lap_override_enable ? lap_override : lap_calibrated;
  assign div_m   = rate;

  // divided clock counted in its own domain for the band search
  logic [9:0] div_count;

  div_counter div_edges (.clk, .rst_n, .rst_sync_n, .div, .count(div_count));

  // calibration blocks
  logic        search_start, search_cancel, search_busy, search_done, search_fail, search_no_div;
  logic [3:0]  search_band, search_direct_band;
  logic [7:0]  search_direct_code, kdco_count;
  logic [23:0] search_fine;

  band_search search (
    .clk, .rst_n(rst_sync_n), .start(search_start), .cancel(search_cancel), .rate, .div_count,
    .busy(search_busy), .done(search_done), .fail(search_fail), .no_div(search_no_div),
    .search_band(search_direct_band), .search_code(search_direct_code), .band(search_band),
    .start_fine(search_fine), .kdco_count, .kdco_khz);

  logic        step_start_long, step_start_short, step_cancel, step_busy, step_holding;
  logic        step_done, step_valid;
  logic [15:0] step_value;
  logic [11:0] step_target;
  logic [4:0]  step_lap;

  tdc_calibration step_measure (
    .clk, .rst_n(rst_sync_n), .start_long(step_start_long), .start_short(step_start_short),
    .clear(1'b0), .cancel(step_cancel), .cnt_s, .cnt_f, .tdc_cal, .tdc_win, .busy(step_busy),
    .holding(step_holding), .done(step_done), .valid(step_valid), .step(step_value),
    .target(step_target), .lap(step_lap), .last_slow(count_slow), .last_fast(count_fast));

  logic               gain_start_estimate, gain_start_measure, gain_start_residual, gain_start_retrack;
  logic signed [16:0] fine_code;
  logic               gain_start_rescale, gain_cancel, gain_busy, gain_done, gain_fail, gain_hold;
  logic signed [7:0]  gain_offset;
  logic               gain_direct, gain_recentre, gain_residual_valid;
  logic [3:0]         gain_direct_band;
  logic [7:0]         gain_direct_code;
  logic [15:0]        gain_value;
  logic signed [13:0] gain_residual;

  gain_calibration gain_measure (
    .clk, .rst_n(rst_sync_n), .cancel(gain_cancel), .start_estimate(gain_start_estimate),
    .start_gain(gain_start_measure), .start_residual(gain_start_residual),
    .start_retrack(gain_start_retrack), .fine_code,
    .start_rescale(gain_start_rescale), .kdco_count, .step(step_calibrated), .step_new(step_next),
    .gain_estimate(gain), .target(target_used), .lap(tdc_lim), .band, .fine_average,
    .code(code_effective), .saturated, .busy(gain_busy), .done(gain_done), .fail(gain_fail),
    .hold(gain_hold), .offset(gain_offset), .direct(gain_direct), .direct_band(gain_direct_band),
    .direct_code(gain_direct_code), .recentre(gain_recentre), .gain(gain_value), .frozen_offset,
    .residual(gain_residual), .residual_valid(gain_residual_valid));

  // sequencer
  logic               sequence_active, sequence_close, sequence_integrate, gear_request, load;
  logic               residual_apply, residual_single, residual_checked;
  logic               residual_measured, near_switch, residual_wall;
  logic               drift_enable, lock_enable, lock_hold, coast;
  logic [3:0]         load_band;
  logic [23:0]        load_fine;
  logic signed [13:0] residual;

  sequencer #(.GAIN_START(GAIN_START), .TARGET_START(TARGET_START), .LAP_START(LAP_START)) control (
    .clk, .rst_n(rst_sync_n), .enable(sequence_enable), .restart, .step_track,
    .closed, .gear, .gains_current, .lock, .error, .saturated, .lock_window,
    .residual_measured, .near_switch,
    .search_start, .search_cancel, .search_done, .search_fail, .search_no_div, .search_band,
    .search_fine,
    .step_start_long, .step_start_short, .step_cancel, .step_busy, .step_holding, .step_done,
    .step_valid, .step_value, .step_target, .step_lap,
    .gain_start_estimate, .gain_start_measure, .gain_start_residual, .gain_start_retrack,
    .gain_start_rescale,
    .gain_cancel, .gain_done, .gain_fail, .gain_hold, .gain_recentre, .gain_direct, .gain_value,
    .gain_residual,
    .gain_residual_valid,
    .active(sequence_active), .close_request(sequence_close), .integrate(sequence_integrate),
    .gear_request, .load, .load_band,
    .load_fine, .residual_apply, .residual_single, .residual_checked, .residual_wall, .residual,
    .drift_enable, .lock_enable, .lock_hold, .coast,
    .gain(gain_calibrated), .target(target_calibrated), .lap(lap_calibrated),
    .step(step_calibrated), .step_next, .cal_fail, .state_code, .fail_cause);

  // loop
  logic [19:0] proportional_acquisition, proportional_tracking;
  logic [23:0] integral_acquisition, integral_tracking;
  logic [27:0] proportional_acquisition_offset, proportional_tracking_offset;
  logic [31:0] integral_acquisition_offset, integral_tracking_offset;

  // gains and their products with the target follow a change of gain, bandwidth or target
  loop_gains #(.GAIN_START(GAIN_START), .TARGET_START(TARGET_START)) gains (
    .clk, .rst_n(rst_sync_n), .gain, .bandwidth, .target,
    .proportional_acquisition, .integral_acquisition,
    .proportional_tracking, .integral_tracking,
    .proportional_acquisition_offset, .integral_acquisition_offset,
    .proportional_tracking_offset, .integral_tracking_offset,
    .target_used, .current(gains_current));

  // with the sequencer off the loop follows LOOP_ENABLE and the overrides alone
  logic       close_request, direct;
  logic [3:0] direct_band;
  logic [7:0] direct_code;
  logic       high_side;

  assign close_request = sequence_active ? sequence_close : loop_enable;
  assign direct        = sequence_active && (search_busy || gain_direct);
  assign direct_band   = search_busy ? search_direct_band : gain_direct_band;
  assign direct_code   = search_busy ? search_direct_code : gain_direct_code;

  loop_filter #(.RESET_BAND(BAND_START), .RESET_FINE(FINE_START)) filter (
    .clk, .rst_n(rst_sync_n), .close_request, .coast(sequence_active && coast),
    .integrate(!sequence_active || sequence_integrate), .gains_current,
    .gear_auto,
    .gear_sequenced(sequence_active), .gear_request, .gear_override_enable, .gear_override,
    .fine_override_enable, .fine_override, .offset(sequence_active ? gain_offset : 8'sd0),
    .direct, .direct_band, .direct_code, .load(sequence_active && load), .load_band, .load_fine,
    .residual, .residual_apply(sequence_active && residual_apply),
    .residual_single, .residual_checked(sequence_active && residual_checked),
    .residual_wall(sequence_active && residual_wall),
    .drift_enable(!sequence_active || drift_enable), .band_override_enable, .band_override,
    .proportional_acquisition, .integral_acquisition,
    .proportional_tracking, .integral_tracking,
    .proportional_acquisition_offset, .integral_acquisition_offset,
    .proportional_tracking_offset, .integral_tracking_offset,
    .code_effective, .error, .saturated,
    .closed, .gear, .band, .residual_used, .residual_measured, .near_switch, .fine_code, .high_side,
    .fine_average, .fine, .dco_u, .dco_s);

  lock_det lock_detector (
    .clk, .rst_n(rst_sync_n), .enable(sequence_active ? lock_enable : closed),
    .hold(sequence_active && lock_hold), .error, .saturated, .lock_window, .loss_window,
    .lol_clear, .lock, .lol);

  logic unused;
  assign unused = gain_busy | high_side;
endmodule
