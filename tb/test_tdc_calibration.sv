`timescale 1ns/1ps
module test_tdc_calibration;
  logic clk = 1'b0, rst_n;
  logic start_long = 1'b0, start_short = 1'b0, clear = 1'b0, cancel = 1'b0;
  logic [12:0] cnt_s = '0, cnt_f = '0;
  logic tdc_cal, tdc_win, busy, holding, done, valid;
  logic [15:0] step;
  logic [11:0] target;
  logic [4:0] lap;
  logic [12:0] last_slow, last_fast;
  int failures = 0, checks = 0;

  // reset asserted at time zero is a falling edge, as at power-up
  initial rst_n = 1'b0;
  always #5 clk = ~clk;

  tdc_calibration dut (.clk, .rst_n, .start_long, .start_short, .clear, .cancel, .cnt_s, .cnt_f,
    .tdc_cal, .tdc_win, .busy, .holding, .done, .valid, .step, .target, .lap, .last_slow, .last_fast);

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s (t=%0t)", message, $time);
    end
  endtask

  // the rings: periods of 14 stages, counted while win is high, from a phase that moves
  real  fast_ps = 672.0, step_ps = 12.0, phase_slow = 0.3, phase_fast = 0.7;
  real  window_start;
  int   cal_edge, win_rise, win_fall, read_edge, cal_fall, edge_count = 0;
  logic last_cal = 1'b0, last_win = 1'b0;

  always @(posedge clk) begin
    edge_count++;
    #0.1;
    if (tdc_cal && !last_cal) cal_edge = edge_count;
    if (tdc_win && !last_win) begin
      win_rise = edge_count;
      window_start = $realtime;
    end
    if (!tdc_win && last_win) begin
      win_fall = edge_count;
      cnt_s = 13'(int'($floor(($realtime - window_start) * 1000.0 / (fast_ps + 14.0 * step_ps) + phase_slow)));
      cnt_f = 13'(int'($floor(($realtime - window_start) * 1000.0 / fast_ps + phase_fast)));
      phase_slow = phase_slow + 0.37 - $floor(phase_slow + 0.37);
      phase_fast = phase_fast + 0.61 - $floor(phase_fast + 0.61);
    end
    if (!tdc_cal && last_cal) cal_fall = edge_count;
    if (!tdc_cal) begin
      cnt_s = '0;
      cnt_f = '0;
    end
    last_cal = tdc_cal;
    last_win = tdc_win;
  end

  task automatic measure(input bit short, output int windows);
    windows = 0;
    for (int index = 0; index < (short ? 8 : 1); index++) begin
      @(negedge clk);
      if (short) start_short = 1'b1; else start_long = 1'b1;
      @(negedge clk);
      start_short = 1'b0;
      start_long = 1'b0;
      while (tdc_cal) @(negedge clk);
      windows++;
      check(win_rise - cal_edge >= 4, $sformatf("win %0d periods after cal, at least 4", win_rise - cal_edge));
      check(win_fall - win_rise == (short ? 32 : 256), $sformatf("win high %0d periods", win_fall - win_rise));
      check(cal_fall - win_fall == 3, $sformatf("cal falls %0d periods after win, counts read 2 after it", cal_fall - win_fall));
      while (busy) @(negedge clk);
    end
  endtask

  task automatic expect_step(input bit short, input string name);
    int  windows;
    real measured;
    logic got_done;
    fork
      measure(short, windows);
      begin
        got_done = 1'b0;
        while (!got_done) begin
          @(posedge clk);
          #0.2;
          if (done) got_done = 1'b1;
        end
      end
    join
    measured = real'(step) / 256.0;
    $display("%s: step %.3f ps (rings %.3f), target %.3f, lap limit %0d, counts %0d %0d",
             name, measured, step_ps, real'(target) / 16.0, lap, last_slow, last_fast);
    check(valid, {name, ": valid"});
    check(measured > 0.99 * step_ps && measured < 1.01 * step_ps, {name, ": step within 1%"});
    check(real'(target) / 16.0 > 500.0 / step_ps - 0.4 && real'(target) / 16.0 < 500.0 / step_ps + 0.4,
          {name, ": target 500 ps / step"});
    check(int'(lap) == (int'($ceil(1100.0 / (7.0 * step_ps))) < 5 ? 5 : int'($ceil(1100.0 / (7.0 * step_ps)))),
          {name, ": lap limit ceil(1.1 ns / 7 steps), at least 5"});
  endtask

  task automatic expect_invalid(input string name);
    int windows;
    fork
      measure(1'b0, windows);
      @(posedge done);
    join
    #0.2;
    check(!valid, {name, ": refused"});
  endtask

  initial begin
    #12 rst_n = 1'b1;
    repeat (3) @(posedge clk);

    expect_step(1'b0, "typical, long window");
    expect_step(1'b1, "typical, eight short windows");
    step_ps = 18.97;
    fast_ps = 900.0;
    expect_step(1'b0, "slow corner");
    step_ps = 9.48;
    fast_ps = 400.0;
    expect_step(1'b0, "fast ring at 2.5 GHz");
    expect_step(1'b1, "fast ring at 2.5 GHz, short windows");
    step_ps = 24.5;
    fast_ps = 700.0;
    expect_step(1'b0, "a step of 24.5 ps");

    // out of range: under 7.94 ps, over 25 ps, rings in the wrong order
    step_ps = 7.5;
    expect_invalid("a step of 7.5 ps");
    step_ps = 26.0;
    expect_invalid("a step of 26 ps");
    step_ps = -5.0;
    expect_invalid("a slow ring faster than the fast one");

    // cancel ends a window and drops cal
    step_ps = 12.0;
    @(negedge clk) start_long = 1'b1;
    @(negedge clk) start_long = 1'b0;
    repeat (40) @(negedge clk);
    cancel = 1'b1;
    @(negedge clk) cancel = 1'b0;
    check(!tdc_cal && !tdc_win && !busy, "cancel drops cal and win");

    if (failures == 0) $display("PASS test_tdc_calibration: %0d checks", checks);
    else               $display("FAIL test_tdc_calibration: %0d of %0d checks failed", failures, checks);
    $finish;
  end
endmodule
