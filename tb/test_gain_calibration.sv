`timescale 1ns/1ps
module test_gain_calibration;
  `include "harness.svh"
  `include "plant.svh"

  logic [31:0] word;
  real         held, held_needed;
  logic        last_hold = 1'b0;

  // the integrator and the code the dco needs when the loop first opens for G
  always @(posedge clk) begin
    if (dut.gain_measure.hold && !last_hold && dut.gain_measure.pair == 3'd0) begin
      held = real'(dut.fine_average) / 65536.0;
      held_needed = plant_needed_code(3.2e9, int'(dut.band));
    end
    last_hold = dut.gain_measure.hold;
  end

  function automatic real true_gain();
    return 10000.0 * plant_k_lsb / (3.2e9 * plant_step_ps);
  endfunction

  // a dco that needs fine 160 plus the given fraction in band 6, whose cell 6 is off by residual
  task automatic calibrate(input real fraction, input real residual, input string name);
    real gain, offset, measured_residual, bound;
    plant_cell[6] = 128.0 + residual;
    plant_f_base = 3.2e9 - plant_k_lsb * (6.0 * 128.0 + 160.0 + fraction + (fraction >= 0.0 ? residual : 0.0));
    reset_dut(1'b1);
    for (int index = 0; index < 5000 && lock !== 1'b1; index++) edges(1);
    apb_read(GAIN, word);
    gain = real'(word[15:0]) / 16384.0;
    apb_read(RESIDUAL, word);
    offset = real'(signed'(word[31:16])) / 256.0;
    measured_residual = real'(signed'(word[15:0])) / 256.0;
    $display("%s: G %.4f (model %.4f, %+.2f%%), held %.3f, offset %.3f, needed %.3f (%+.3f LSB), residual %.3f (planted %.2f)",
             name, gain, true_gain(), 100.0 * (gain / true_gain() - 1.0), held, offset, held_needed,
             held - offset - held_needed, measured_residual, residual);
    check(lock === 1'b1, {name, ": locks"});
    check(gain > 0.97 * true_gain() && gain < 1.03 * true_gain(), {name, ": G within 3%"});
    check(held - offset - held_needed < 0.3 && held - offset - held_needed > -0.3,
          {name, ": held code less its offset within 0.3 LSB of the needed code"});
    // within 0.3 LSB; a large residual is timed at the test code's own frequency, which is up
    // to 3% off the rate, so (1 + r) carries that error too
    bound = 0.3 + (residual > 4.0 || residual < -4.0 ? 0.03 * (residual > 0.0 ? 1.0 + residual : -1.0 - residual) : 0.0);
    check(measured_residual - residual < bound && measured_residual - residual > -bound,
          $sformatf("%s: residual at the MSB switch within %.2f LSB", name, bound));
  endtask

  initial begin
    plant_start();
    calibrate(0.0, 0.0, "whole code");
    calibrate(0.5, 0.0, "half code");
    calibrate(0.25, 1.0, "quarter code, cell 1 LSB large");
    calibrate(0.75, -1.0, "three quarters, cell 1 LSB small");
    calibrate(0.5, -3.0, "half code, cell 3 LSB small (a fold)");
    calibrate(0.0, 2.5, "whole code, cell 2.5 LSB large");
    calibrate(0.5, 20.0, "half code, cell 20 LSB large");
    calibrate(0.25, -24.0, "quarter code, cell 24 LSB small");

    // slow and fast corners of the tdc: steps of 19 and 9.5 ps
    plant_step_ps = 19.0;
    calibrate(0.5, 1.0, "step 19 ps");
    plant_step_ps = 9.5;
    plant_fast_ps = 500.0;
    calibrate(0.5, -1.0, "step 9.5 ps");
    finish_test("test_gain_calibration");
  end
endmodule
