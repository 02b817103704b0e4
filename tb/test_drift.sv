`timescale 1ns/1ps
module test_drift;
  `include "harness.svh"
  `include "plant.svh"

  // the dco drifts so that the code it needs climbs from 100 through the MSB switch at 128 and
  // past 223, where the band moves up; the phase error is watched in ps against its locked value
  real  locked_interval, deviation, largest, mean_sum;
  int   mean_count, moves, switch_crossings, loss_count;
  logic watching = 1'b0;
  logic [3:0] band_before;
  logic       msb_before;

  always @(posedge clk)
    if (watching) begin
      #0.6;
      if (plant_converted && !dut.lock_hold) begin
        deviation = plant_interval - locked_interval;
        if (deviation > largest || -deviation > largest) largest = deviation > 0.0 ? deviation : -deviation;
      end
      if (dut.band != band_before) moves++;
      if (dut.high_side != msb_before) switch_crossings++;
      if (lol) loss_count++;
      band_before = dut.band;
      msb_before = dut.high_side;
    end

  // the locked interval over 512 periods, then the ramp watched for moves, crossings and errors
  task automatic locked_then_ramp(input real lsb_per_period, input int periods);
    mean_sum = 0.0;
    mean_count = 0;
    for (int index = 0; index < 512; index++) begin
      edges(1);
      if (plant_converted && !dut.lock_hold) begin
        mean_sum += plant_interval;
        mean_count++;
      end
    end
    locked_interval = mean_sum / mean_count;
    largest = 0.0;
    moves = 0;
    switch_crossings = 0;
    loss_count = 0;
    band_before = dut.band;
    msb_before = dut.high_side;
    watching = 1'b1;
    plant_drift = -lsb_per_period * plant_k_lsb;
    edges(periods);
    watching = 1'b0;
    plant_drift = 0.0;
  endtask

  task automatic ramp(input real residual, input real lsb_per_period, input int periods, input string name);
    logic [31:0] word;
    for (int index = 0; index < 10; index++) plant_cell[index] = 128.0 + residual;
    plant_f_base = 3.2e9 - plant_k_lsb * (6.0 * (128.0 + residual) + 100.3);
    plant_drift = 0.0;
    reset_dut(1'b1);
    for (int index = 0; index < 5000 && lock !== 1'b1; index++) edges(1);
    check(lock === 1'b1, {name, ": locks"});
    apb_read(RESIDUAL, word);
    $display("%s: residual measured %.3f LSB (cells %.2f LSB off)", name, real'(signed'(word[15:0])) / 256.0, residual);

    // the locked interval, then the ramp
    locked_then_ramp(lsb_per_period, periods);
    $display("%s: %0d band moves, MSB switched %0d times, fine %.2f in band %0d, largest error %.1f ps",
             name, moves, switch_crossings, real'(dut.fine_average) / 65536.0, dut.band, largest);
    check(moves == 1 && dut.band == 4'd7, {name, ": one band move, up"});
    check(switch_crossings >= 1, {name, ": the MSB cell switched on"});
    check(largest < 50.0, $sformatf("%s: phase error %.1f ps, under 50 ps", name, largest));
    check(loss_count == 0 && lock === 1'b1, {name, ": no loss of lock"});
  endtask

  // cells that differ by band: the start band's MSB cell measured at start-up, the next band's
  // as the loop nears its switch after the move, before the dither crosses it
  task automatic ramp_cells(input real start_residual, input real next_residual, input real lsb_per_period,
                            input int periods, input string name);
    real measured;
    for (int index = 0; index < 10; index++) plant_cell[index] = 128.0;
    plant_cell[6] = 128.0 + start_residual;
    plant_cell[7] = 128.0 + next_residual;
    plant_f_base = 3.2e9 - plant_k_lsb * (6.0 * 128.0 + 128.0 + start_residual + 47.3);
    plant_drift = 0.0;
    reset_dut(1'b1);
    for (int index = 0; index < 5000 && lock !== 1'b1; index++) edges(1);
    check(lock === 1'b1 && dut.band == 4'd6, {name, ": locks in band 6"});
    locked_then_ramp(lsb_per_period, periods);
    measured = real'(dut.filter.residual_table[7]) / 256.0;
    $display("%s: %0d band moves, MSB switched %0d times, fine %.2f in band %0d, band 7 residual %.3f LSB (cell %.2f), largest error %.1f ps",
             name, moves, switch_crossings, real'(dut.fine_average) / 65536.0, dut.band, measured, next_residual, largest);
    check(moves == 1 && dut.band == 4'd7 && dut.high_side, {name, ": one band move, up, and the new band's MSB cell on"});
    check(measured - next_residual < 0.3 && next_residual - measured < 0.3, {name, ": the new band's residual within 0.3 LSB"});
    check(largest < 50.0, $sformatf("%s: phase error %.1f ps, under 50 ps", name, largest));
    check(loss_count == 0 && lock === 1'b1, {name, ": no loss of lock"});
  endtask

  initial begin
    plant_start();
    ramp(0.0, 0.004, 36000, "matched cells");
    ramp(-1.0, 0.004, 36000, "cells 1 LSB small");
    ramp(1.0, 0.004, 36000, "cells 1 LSB large");
    ramp(-3.0, 0.004, 36000, "cells 3 LSB small, a fold");
    ramp_cells(-2.3, 1.3, 0.0006, 160000, "band 7's cell 3.6 LSB above band 6's");
    ramp_cells(1.5, -2.0, 0.0006, 160000, "band 7's cell 3.5 LSB below band 6's, a fold");
    finish_test("test_drift");
  end
endmodule
