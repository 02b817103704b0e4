`timescale 1ns/1ps
module test_step_track;
  `include "harness.svh"
  `include "plant.svh"

  // the TDC step rises 3.1% while the loop is locked, as it does from -40 to 125 C [S2]; the
  // logic re-measures it in short held windows and moves the target and G with it, so the
  // locked interval in ps and the loop gain hold
  logic [31:0] word;
  real         start_interval, interval_sum, largest_jump, previous_mean, mean, target, gain;
  real         first_target, first_gain, first_step;
  int          interval_count, losses, updates;
  logic [11:0] last_target;

  task automatic mean_interval(input int periods, output real value);
    interval_sum = 0.0;
    interval_count = 0;
    for (int index = 0; index < periods; index++) begin
      edges(1);
      if (plant_converted && !dut.lock_hold) begin
        interval_sum += plant_interval;
        interval_count++;
      end
      if (lol) losses++;
      if (dut.target_used != last_target) updates++;
      last_target = dut.target_used;
    end
    value = interval_sum / interval_count;
  endtask

  initial begin
    plant_start();
    reset_dut(1'b1);
    for (int index = 0; index < 5000 && lock !== 1'b1; index++) edges(1);
    check(lock === 1'b1, "locks");
    apb_read(TDC, word);
    first_target = real'(word[7:0]) + real'(word[27:24]) / 16.0;
    apb_read(GAIN, word);
    first_gain = real'(word[15:0]) / 16384.0;
    apb_read(STEP, word);
    first_step = real'(word[15:0]) / 256.0;
    losses = 0;
    updates = 0;
    last_target = dut.target_used;
    mean_interval(2000, start_interval);

    // 3.1% over 48k periods, four times as fast as the 2 ms ramp of the specification: the
    // locked interval walks between two updates by what the step moves in 8192 periods, so the
    // change at an update is four times what the ramp itself would give
    largest_jump = 0.0;
    previous_mean = start_interval;
    for (int part = 0; part < 48; part++) begin
      plant_step_ps = 12.0 * (1.0 + 0.031 * (part + 1) / 48.0);
      mean_interval(1000, mean);
      if (mean - previous_mean > largest_jump || previous_mean - mean > largest_jump)
        largest_jump = mean > previous_mean ? mean - previous_mean : previous_mean - mean;
      previous_mean = mean;
    end
    mean_interval(9000, mean);
    apb_read(TDC, word);
    target = real'(word[7:0]) + real'(word[27:24]) / 16.0;
    apb_read(GAIN, word);
    gain = real'(word[15:0]) / 16384.0;
    apb_read(STEP, word);
    $display("step %.3f -> %.3f ps (plant %.3f), target %.3f -> %.3f, G %.4f -> %.4f, %0d target updates",
             first_step, real'(word[15:0]) / 256.0, plant_step_ps, first_target, target, first_gain, gain, updates);
    $display("locked interval %.1f -> %.1f ps, largest change between 1000-period means %.2f ps, %0d lol periods",
             start_interval, mean, largest_jump, losses);
    check(real'(word[15:0]) / 256.0 > 0.995 * plant_step_ps && real'(word[15:0]) / 256.0 < 1.005 * plant_step_ps,
          "step re-measured within 0.5%");
    check(target / first_target > 0.969 / 1.005 && target / first_target < 0.969 * 1.005, "target down by the step's 3.1%");
    check(gain / first_gain > 0.969 / 1.01 && gain / first_gain < 0.969 * 1.01, "G down by the step's 3.1%");
    check(mean - start_interval < 3.0 && start_interval - mean < 3.0, "locked interval held within 3 ps");
    check(largest_jump < 8.0, "no step of the locked interval over 8 ps at four times the ramp");
    check(updates >= 4, "the target moved at least four times");
    check(losses == 0 && lock === 1'b1, "no loss of lock");

    // with STEP_TRACK clear the target stays
    apb_write(CONTROL, 32'h0000_0126);
    updates = 0;
    plant_step_ps = 12.0;
    mean_interval(20000, mean);
    check(updates == 0, "no update with STEP_TRACK clear");
    finish_test("test_step_track");
  end
endmodule
