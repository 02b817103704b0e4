`timescale 1ns/1ps
module test_sequencer;
  `include "harness.svh"
  `include "plant.svh"

  logic [31:0] word;
  real         released;

  // DCO of the tests: 1.9 GHz at zero current, 1.4 MHz an LSB, ten cells of 128 LSB
  function automatic real true_gain(input real f_out);
    return 10000.0 * plant_k_lsb / (f_out * plant_step_ps);
  endfunction

  task automatic restart_from_reset();
    plant_div_stuck = 1'b0;
    reset_dut(1'b1);
    released = $realtime - 200.0;
  endtask

  // the lock time from reset release or from a rate write, in us, or -1
  task automatic wait_lock(input int periods, output real microseconds);
    microseconds = -1.0;
    for (int index = 0; index < periods; index++) begin
      edges(1);
      if (lock === 1'b1) begin
        microseconds = ($realtime - released) / 1000.0;
        break;
      end
    end
  endtask

  task automatic check_calibration(input real f_out, input string name);
    real step, kdco, gain, start_error;
    int  band;
    apb_read(STEP, word);
    step = real'(word[15:0]) / 256.0;
    apb_read(KDCO, word);
    kdco = real'(word[15:0]) * 1e3;
    apb_read(GAIN, word);
    gain = real'(word[15:0]) / 16384.0;
    apb_read(BAND, word);
    band = int'(word[3:0]);
    start_error = (plant_f_base + plant_k_lsb * (128.0 * band + real'(dut.search.start_fine) / 65536.0)
                   - f_out) / f_out;
    $display("%s: step %.3f ps, K_DCO %.0f kHz, G %.4f (model %.4f), band %0d, start %.3f%% off",
             name, step, kdco / 1e3, gain, true_gain(f_out), band, 100.0 * start_error);
    check(step > 0.99 * plant_step_ps && step < 1.01 * plant_step_ps, {name, ": step within 1%"});
    check(kdco > 0.85 * plant_k_lsb && kdco < 1.15 * plant_k_lsb, {name, ": K_DCO within 15%"});
    check(gain > 0.97 * true_gain(f_out) && gain < 1.03 * true_gain(f_out), {name, ": G within 3%"});
    check(start_error < 0.005 && start_error > -0.005, {name, ": start code within 0.5% of the rate"});
    apb_read(TDC, word);
    check(int'(word[7:0]) == int'($floor(500.0 / plant_step_ps + 0.5)) || int'(word[7:0]) == int'($floor(500.0 / plant_step_ps)),
          {name, ": target 500 ps / step"});
    check(int'(word[12:8]) == int'($ceil(1100.0 / (7.0 * plant_step_ps))), {name, ": lap limit ceil(1.1 ns / 7 steps)"});
  endtask

  task automatic expect_failure(input int cause, input string name);
    real unused;
    wait_lock(3000, unused);
    apb_read(STATUS, word);
    $display("%s: state %0d, cause %0d", name, word[11:8], word[15:12]);
    check(unused < 0.0 && lock === 1'b0, {name, ": never locks"});
    check(cal_fail === 1'b1 && word[2] === 1'b1 && word[15:12] == 4'(cause),
          $sformatf("%s: cal_fail with cause %0d", name, cause));
    check(tdc_cal === 1'b0 && !dut.closed, {name, ": tdc out of calibration, loop open"});
  endtask

  real microseconds;

  initial begin
    plant_start();

    // lock from reset at each rate
    for (int rate = 0; rate < 3; rate++) begin
      restart_from_reset();
      if (rate != 2) begin
        apb_write(CONTROL, 32'h0000_010E | (rate << 4));
        released = $realtime;
      end
      wait_lock(5000, microseconds);
      $display("rate %0d: lock %.2f us after %s", rate, microseconds, rate == 2 ? "reset release" : "the rate write");
      check(microseconds > 0.0 && microseconds < 50.0, $sformatf("rate %0d locks within 50 us", rate));
      check_calibration(rate == 0 ? 2.4e9 : rate == 1 ? 2.8e9 : 3.2e9, $sformatf("rate %0d", rate));
    end

    // a new rate reruns the sequence: 3.2 to 2.4 GHz in lock
    apb_write(CONTROL, 32'h0000_010E);
    released = $realtime;
    edges(2);
    check(lock === 1'b0 && lol === 1'b0, "a rate write drops lock without lol");
    wait_lock(5000, microseconds);
    $display("re-lock from 3.2 to 2.4 GHz in %.2f us", microseconds);
    check(microseconds > 0.0 && microseconds < 50.0, "re-lock within 50 us");
    check_calibration(2.4e9, "after the rate change");
    apb_write(CONTROL, 32'h0000_010E);
    edges(20);
    check(lock === 1'b1, "a write of the same rate leaves the loop in lock");

    // the rings at 2.5 GHz in calibration: 6400 counts in the window, no aliasing
    restart_from_reset();
    plant_fast_ps = 400.0;
    plant_step_ps = 9.5;
    wait_lock(5000, microseconds);
    apb_read(COUNTS, word);
    $display("rings at 2.5 GHz: counts %0d and %0d, lock %.2f us", word[12:0], word[28:16], microseconds);
    check(word[28:16] >= 13'd6399 && word[28:16] <= 13'd6401, "fast ring counted at 2.5 GHz");
    check(microseconds > 0.0 && microseconds < 50.0, "locks with rings at 2.5 GHz");
    check_calibration(3.2e9, "rings at 2.5 GHz");
    plant_fast_ps = 672.0;
    plant_step_ps = 12.0;

    // calibration that can't succeed
    restart_from_reset();
    plant_div_stuck = 1'b1;
    expect_failure(2, "divided clock missing");

    restart_from_reset();
    plant_f_base = 3.5e9;
    expect_failure(3, "rate below every band");
    plant_f_base = 1.9e9;

    restart_from_reset();
    plant_f_base = 0.6e9;
    expect_failure(3, "rate above every band");
    plant_f_base = 1.9e9;

    restart_from_reset();
    plant_step_ps = 4.0;
    expect_failure(1, "step under 8 ps");
    plant_step_ps = 12.0;

    restart_from_reset();
    plant_fast_ps = 900.0;
    plant_step_ps = 40.0;
    expect_failure(1, "step over 25 ps");
    plant_fast_ps = 672.0;
    plant_step_ps = 12.0;

    // a failed calibration runs again on a rate write, and locks once it can
    plant_div_stuck = 1'b0;
    apb_write(CONTROL, 32'h0000_011E);
    released = $realtime;
    wait_lock(5000, microseconds);
    check(microseconds > 0.0 && cal_fail === 1'b0, "a rate write after a failure locks");

    // with SEQUENCE clear the loop is left to LOOP_ENABLE and the overrides
    apb_write(CONTROL, MANUAL);
    edges(3);
    check(lock === 1'b0 && !dut.closed && dut.control.state == 4'd0, "sequencer off: loop open, no lock");
    finish_test("test_sequencer");
  end
endmodule
