`timescale 1ns/1ps
module test_band_search;
  logic clk = 1'b0, rst_n, rst_sync_n, div = 1'b0;

  // reset asserted at time zero is a falling edge, as at power-up
  initial rst_n = 1'b0;
  logic start = 1'b0, cancel = 1'b0;
  logic [1:0] rate = 2'd2;
  logic [9:0] div_count;
  logic busy, done, fail, no_div;
  logic [3:0] search_band, band;
  logic [7:0] search_code, kdco_count;
  logic [23:0] start_fine;
  logic [15:0] kdco_khz;
  int failures = 0, checks = 0;

  always #5 clk = ~clk;

  reset_sync reset (.clk, .rst_n, .rst_sync_n);
  div_counter counter (.clk, .rst_n, .rst_sync_n, .div, .count(div_count));
  band_search search (.clk, .rst_n(rst_sync_n), .start, .cancel, .rate, .div_count, .busy, .done,
    .fail, .no_div, .search_band, .search_code, .band, .start_fine, .kdco_count, .kdco_khz);

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s (t=%0t)", message, $time);
    end
  endtask

  // behavioural dco and divider: f = f0 + k (128 band + code) (1 - bow x), x the current over
  // its full scale, so the curve bends as a ring's does; the code in use one REF edge after the
  // search sets it, the divider edges jittered by up to 40 ps
  real  f0 = 1.9e9, k = 1.4e6, bow = 0.0, phase = 0.0, jitter = 0.04;
  logic running = 1'b0, stuck = 1'b0;
  int   edges = 0;
  int   seed = 3;

  function automatic real frequency(input int cell_band, input int code);
    real current;
    current = 128.0 * cell_band + code;
    return f0 + k * current * (1.0 - bow * current / 1408.0);
  endfunction

  function automatic int modulus();
    return rate == 2'd0 ? 24 : rate == 2'd1 ? 28 : 32;
  endfunction

  always @(posedge clk)
    if (running) begin
      real per_ns, crossing, start_time;
      start_time = $realtime;
      #0.1;
      per_ns = frequency(search_band, search_code) / modulus() * 1e-9;
      crossing = start_time + ($floor(phase) + 1.0 - phase) / per_ns;
      while (!stuck && crossing <= start_time + 10.0) begin
        real at;
        at = crossing + jitter * real'($urandom(seed) % 1000) / 1000.0 - $realtime;
        if (at < 0.0) at = 0.0;
        div <= #(at) 1'b1;
        div <= #(at + 0.5 / per_ns) 1'b0;
        crossing += 1.0 / per_ns;
      end
      phase += per_ns * 10.0;
    end

  // the count in REF lags the divider by the synchroniser, never by more; the first two edges
  // release the divider domain's reset and are not counted
  int history[$];
  always @(posedge div) edges++;
  always @(posedge clk) begin
    history.push_back(edges);
    if (history.size() > 4) void'(history.pop_front());
    if (running && history.size() == 4 && !stuck && history[0] >= 2)
      check(10'(history[0] - 2) == div_count || 10'(history[1] - 2) == div_count,
            $sformatf("div count %0d follows the edges (%0d, %0d)", div_count, history[0], history[1]));
  end

  task automatic run_search(output real needed);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    while (!done) @(negedge clk);
  endtask

  task automatic expect_search(input real f_out, input string name);
    real needed, found, f_start, expected_k;
    run_search(needed);
    found = real'(start_fine) / 65536.0;
    f_start = frequency(band, 0) + (frequency(band, 255) - frequency(band, 0)) * 0.0;
    f_start = f0 + k * (128.0 * band + found) * (1.0 - bow * (128.0 * band + found) / 1408.0);
    expected_k = (frequency(band, 192) - frequency(band, 64)) / 128.0;
    $display("%s: band %0d, start fine %.2f (%.3f%% off), K count %0d, K_DCO %0d kHz (slope %.0f kHz)",
             name, band, found, 100.0 * (f_start - f_out) / f_out, kdco_count, kdco_khz, expected_k / 1e3);
    check(!fail, {name, ": search succeeds"});
    check(found >= 48.0 && found <= 208.0, {name, ": start code within about half a band of mid-code"});
    check((f_start - f_out) / f_out < 0.005 && (f_start - f_out) / f_out > -0.005,
          {name, ": start within 0.5% of the rate"});
    check(real'(kdco_khz) > 0.85 * expected_k / 1e3 && real'(kdco_khz) < 1.15 * expected_k / 1e3,
          {name, ": K_DCO within 15% of the slope"});
  endtask

  initial begin
    #12 rst_n = 1'b1;
    running = 1'b1;
    repeat (5) @(posedge clk);

    // each rate on a straight curve and on a bent one
    rate = 2'd2;
    expect_search(3.2e9, "3.2 GHz");
    rate = 2'd1;
    expect_search(2.8e9, "2.8 GHz");
    rate = 2'd0;
    expect_search(2.4e9, "2.4 GHz");
    bow = 0.25;
    f0 = 2.0e9;
    k = 1.9e6;
    rate = 2'd2;
    expect_search(3.2e9, "3.2 GHz, bent curve");
    rate = 2'd0;
    expect_search(2.4e9, "2.4 GHz, bent curve");

    // the fastest divided clock, the DCO's 5.45 GHz over 24: the count keeps up (checked on
    // every edge above)
    bow = 0.0;
    f0 = 5.45e9;
    k = 0.0;
    rate = 2'd0;
    repeat (500) @(posedge clk);

    // a target outside the bands, and a divider that never runs
    f0 = 3.4e9;
    k = 1.4e6;
    rate = 2'd0;
    run_search(f0);
    check(fail && !no_div, "rate under the lowest band fails, and not for want of a divider");
    stuck = 1'b1;
    run_search(f0);
    check(fail && no_div, "no divided clock fails as such");

    // cancel stops a search at once
    stuck = 1'b0;
    f0 = 1.9e9;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (300) @(negedge clk);
    cancel = 1'b1;
    @(negedge clk) cancel = 1'b0;
    check(!busy, "cancel ends the search");

    if (failures == 0) $display("PASS test_band_search: %0d checks", checks);
    else               $display("FAIL test_band_search: %0d of %0d checks failed", failures, checks);
    $finish;
  end
endmodule
